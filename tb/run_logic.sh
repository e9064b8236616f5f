#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
build="${SIGNOFF_DIR:-$root/build/tb/logic}"
tables="${NOTORU_TABLES:-$root/tb/tables}"
corners=(tt ss ff)
case_set=full
export TMPDIR="${TMPDIR:-/tmp}"

# Cold starts on the typical table only, in Verilator (make loop-model), or the
# fractional-spur records with and without dither at every corner (make spur-plot)
spur_records=""
if [ "${1:-}" = "--starts" ] && [ $# -eq 1 ]; then
    corners=(tt)
    case_set=starts
elif [ "${1:-}" = "--spur" ] && [ $# -eq 2 ]; then
    case_set=spur
    spur_records="$(mkdir -p "$2" && cd "$2" && pwd)"
elif [ $# -gt 0 ]; then
    echo "usage: run_logic.sh [--starts | --spur RECORDS]" >&2
    exit 2
fi

models=(notoru_dco_model notoru_tdc_model notoru_retimer_model notoru_counter_model notoru_outdiv_model)
sources=("$root/model/notoru_table_pkg.sv" "$here/notoru_measure_pkg.sv")
for name in "${models[@]}"; do sources+=("$root/model/$name.sv"); done
sources+=("$root"/rtl/*.sv "$here/notoru_logic_bench.sv")

for corner in "${corners[@]}"; do
    if [ ! -r "$tables/$corner.txt" ]; then
        echo "no table $tables/$corner.txt" >&2
        exit 1
    fi
done

mkdir -p "$build/verilator" "$build/icarus"
failures=0
cases=0

listed_misses=0
listed_passes=0
misses="$root/tests/cases/logic_misses.txt"
[ -r "$misses" ] || { echo "no list of misses at $misses" >&2; exit 1; }

# One log's counts, or a failed run
# A failing case named in tests/cases/logic_misses.txt (simulator, case, corner) is
# printed and counted as a listed miss rather than as a failure. A listed case that
# passes is printed and counted too, so the list can be cut.
take_counts() {
    local simulator="$1" log="$2"
    local run_cases run_failures name corner
    run_cases=$(sed -n 's/^bench\.cases = \([0-9][0-9]*\)$/\1/p' "$log")
    run_failures=$(sed -n 's/^bench\.failures = \([0-9][0-9]*\)$/\1/p' "$log")
    if [ -z "$run_cases" ] || [ -z "$run_failures" ] || [ "$run_cases" -eq 0 ]; then
        echo "$log has no case counts" >&2
        exit 1
    fi
    while read -r name corner; do
        if grep -Eq "^$simulator +$name +$corner( |$)" "$misses"; then
            echo "listed miss: $simulator $name at $corner"
            listed_misses=$((listed_misses + 1))
            run_failures=$((run_failures - 1))
        fi
    done < <(sed -n 's/^FAIL \([^ ]*\) .* corner=\([a-z]*\)$/\1 \2/p' "$log")
    while read -r name corner; do
        if grep -Eq "^$simulator +$name +$corner( |$)" "$misses"; then
            echo "listed case passes: $simulator $name at $corner"
            listed_passes=$((listed_passes + 1))
        fi
    done < <(sed -n 's/^PASS \([^ ]*\) .* corner=\([a-z]*\)$/\1 \2/p' "$log")
    cases=$((cases + run_cases))
    failures=$((failures + run_failures))
}

# Runs side by side, one core each, read back in the order started
# Each run's CPU time comes from the shell's times builtin (its second line holds the
# children's user and system time), since the wall time no longer adds up to it.
start_run() {
    local log="$1" title="$2"
    shift 2
    rm -f "$log.status" "$log.times"
    ( set +e; "$@" > "$log" 2>&1; code=$?; times > "$log.times"; echo "$code" > "$log.status" ) &
    runs+=("$log|$title")
}

finish_runs() {
    local simulator="$1" entry log title seconds
    wait
    cpu_seconds=0
    for entry in "${runs[@]}"; do
        log="${entry%%|*}"
        title="${entry#*|}"
        if [ "$(cat "$log.status" 2>/dev/null)" != 0 ]; then
            tail -20 "$log"
            echo "$title failed" >&2
            exit 1
        fi
        seconds=$(sed -n 2p "$log.times" | awk '{ total = 0
            for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] }
            printf "%.1f", total }')
        [ -n "$seconds" ] || { echo "$title left no CPU time" >&2; exit 1; }
        cpu_seconds=$(awk -v a="$cpu_seconds" -v b="$seconds" 'BEGIN { printf "%.1f", a + b }')
        grep -E "^(PASS|FAIL|spur_spread) " "$log" | sed "s/^/$simulator /"
        take_counts "$simulator" "$log"
    done
}

# VERILATOR
start=$(date +%s.%N)
verilator --binary --timing -j 2 --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style -I"$here" \
    --top-module notoru_logic_bench --Mdir "$build/verilator" -o notoru_logic_bench \
    "${sources[@]}" > "$build/verilator/build.log" 2>&1 || { tail -30 "$build/verilator/build.log"; exit 1; }
dump=()
[ -n "$spur_records" ] && dump=(+spur_dump="$spur_records/record")
runs=()
for corner in "${corners[@]}"; do
    start_run "$build/verilator/$corner.log" "Verilator run at $corner" \
        "$build/verilator/notoru_logic_bench" +corner="$corner" +table="$tables/$corner.txt" +cases="$case_set" \
        "${dump[@]}"
done

# Cold starts with every coarse weight of the corner table scaled, for a band step
# away from the design one
if [ "$case_set" = full ]; then
    for corner in "${corners[@]}"; do
        for scale in 0.80 1.25; do
            start_run "$build/verilator/$corner-coarse$scale.log" "Verilator run at $corner, coarse times $scale" \
                "$build/verilator/notoru_logic_bench" +corner="$corner" +table="$tables/$corner.txt" +cases=scaled \
                +coarse_scale="$scale"
        done
    done
fi
finish_runs verilator
verilator_cpu_seconds=$cpu_seconds
verilator_seconds=$(awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')

if [ "$case_set" = starts ] || [ "$case_set" = spur ]; then
    echo "failures = $failures"
    echo "listed_misses = $listed_misses"
    echo "listed_passes = $listed_passes"
    echo "cases = $cases"
    test "$failures" -eq 0
    exit
fi

# ICARUS
# Icarus is about a hundred times slower than Verilator, so it runs the short set
# (a cold start, an FCW refused while locked, a stopped DCO restarted, a preset
# start and an unreachable target) at each corner, and a dead coarse bit on the ff
# table, where the bank test is shortest. make logic-bench-icarus runs every case.
start=$(date +%s.%N)
iverilog -g2012 -I"$here" -o "$build/icarus/notoru_logic_bench.vvp" -s notoru_logic_bench "${sources[@]}" \
    > "$build/icarus/build.log" 2>&1 || { cat "$build/icarus/build.log"; exit 1; }
runs=()
for corner in "${corners[@]}"; do
    start_run "$build/icarus/$corner.log" "Icarus run at $corner" \
        vvp -n "$build/icarus/notoru_logic_bench.vvp" +short +corner="$corner" +table="$tables/$corner.txt"
done
start_run "$build/icarus/dead_coarse.log" "Icarus dead coarse bit run" \
    vvp -n "$build/icarus/notoru_logic_bench.vvp" +cases=dead_coarse +corner=ff +table="$tables/ff.txt"
finish_runs icarus
icarus_cpu_seconds=$cpu_seconds
icarus_seconds=$(awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')

# RESET TEST
reset_log="$build/reset.log"
SIGNOFF_DIR="$build/reset" bash "$here/run_reset_test.sh" > "$reset_log" 2>&1 || true
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$reset_log")
if [ -z "$unknown" ]; then
    tail -20 "$reset_log"
    echo "the reset test printed no count" >&2
    exit 1
fi

echo "Verilator ran every case at ${corners[*]} and the cold starts with coarse weights times 0.80 and 1.25; Icarus ran the short set at ${corners[*]} and a dead coarse bit at ff"
echo "failures = $failures"
echo "listed_misses = $listed_misses"
echo "listed_passes = $listed_passes"
echo "cases = $cases"
echo "unknown_outputs = $unknown"
echo "verilator_seconds = $verilator_seconds"
echo "icarus_seconds = $icarus_seconds"
echo "verilator_cpu_seconds = $verilator_cpu_seconds"
echo "icarus_cpu_seconds = $icarus_cpu_seconds"
