#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
build="${SIGNOFF_DIR:-$root/build/tb/logic_icarus}"
tables="${NOTORU_TABLES:-$root/tb/tables}"
export TMPDIR="${TMPDIR:-/tmp}"

# Every case of the logic bench in Icarus, at the corners given (tt ss ff by default)
corners=("$@")
if [ ${#corners[@]} -eq 0 ]; then corners=(tt ss ff); fi
for corner in "${corners[@]}"; do
    case "$corner" in
        tt|ss|ff) ;;
        *) echo "usage: run_logic_icarus.sh [tt|ss|ff ...]" >&2; exit 2 ;;
    esac
    if [ ! -r "$tables/$corner.txt" ]; then
        echo "no table $tables/$corner.txt" >&2
        exit 1
    fi
done

models=(notoru_dco_model notoru_tdc_model notoru_retimer_model notoru_counter_model notoru_outdiv_model)
sources=("$root/model/notoru_table_pkg.sv" "$here/notoru_measure_pkg.sv")
for name in "${models[@]}"; do sources+=("$root/model/$name.sv"); done
sources+=("$root"/rtl/*.sv "$here/notoru_logic_bench.sv")

mkdir -p "$build"
iverilog -g2012 -I"$here" -o "$build/notoru_logic_bench.vvp" -s notoru_logic_bench "${sources[@]}" \
    > "$build/build.log" 2>&1 || { cat "$build/build.log"; exit 1; }

failures=0
cases=0
for corner in "${corners[@]}"; do
    log="$build/$corner.log"
    start=$(date +%s.%N)
    vvp -n "$build/notoru_logic_bench.vvp" +corner="$corner" +table="$tables/$corner.txt" +cases=full \
        > "$log" 2>&1 || { tail -20 "$log"; echo "Icarus run at $corner failed" >&2; exit 1; }
    seconds=$(awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.0f", b - a }')
    grep -E "^(PASS|FAIL) " "$log"
    run_cases=$(sed -n 's/^bench\.cases = \([0-9][0-9]*\)$/\1/p' "$log")
    run_failures=$(sed -n 's/^bench\.failures = \([0-9][0-9]*\)$/\1/p' "$log")
    if [ -z "$run_cases" ] || [ -z "$run_failures" ] || [ "$run_cases" -eq 0 ]; then
        echo "$log has no case counts" >&2
        exit 1
    fi
    echo "$corner: cases = $run_cases, failures = $run_failures, seconds = $seconds"
    cases=$((cases + run_cases))
    failures=$((failures + run_failures))
done

echo "failures = $failures"
echo "cases = $cases"
test "$failures" -eq 0
