#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"

if [ $# -ne 2 ]; then
    echo "usage: run_gate.sh NETLIST BUILD" >&2
    exit 2
fi
netlist="$1"
build="$2"
tables="${NOTORU_TABLES:-$root/tb/tables}"
stdcells="$FLOW_HOME/platforms/asap7/verilog/stdcell"
export TMPDIR="${TMPDIR:-/tmp}"

test -s "$netlist" || { echo "no netlist $netlist" >&2; exit 1; }
test -r "$tables/tt.txt" || { echo "no table $tables/tt.txt" >&2; exit 1; }
mkdir -p "$build/cells"

# CELL MODELS
# A run-time copy of the kit's models gives every flop 10 ps from clock to output.
# The clock tree's buffers have no delay here, so without it a flop's new output
# could reach the next flop within the same instant as its clock.
cells=()
for group in AO INVBUF OA SEQ SIMPLE; do
    source_file=$(ls "$stdcells"/asap7sc7p5t_${group}_RVT_TT_*.v)
    copy="$build/cells/$(basename "$source_file")"
    sed -E 's/^(\s*)buf \((QN?), /\1buf #(0.01) (\2, /' "$source_file" > "$copy"
    cells+=("$copy")
done
delayed=$(grep -c 'buf #(0.01) (QN\?, ' "$build/cells/"asap7sc7p5t_SEQ_*.v || true)
test "$delayed" -gt 0 || { echo "no flop output found in the sequential cell models" >&2; exit 1; }

# ROUTED NETLIST BEHIND THE RTL'S PORTS
python3 "$root/flow/gate_wrapper.py" "$netlist" "$build/notoru_ctrl_gate.v" \
    "$here/notoru_logic_bench.sv" "$here/reset_test.sv"

models=(notoru_dco_model notoru_tdc_model notoru_retimer_model notoru_counter_model notoru_outdiv_model)
sources=("$root/model/notoru_table_pkg.sv" "$here/notoru_measure_pkg.sv")
for name in "${models[@]}"; do sources+=("$root/model/$name.sv"); done
sources+=("${cells[@]}" "$build/notoru_ctrl_gate.v")

# RESET TEST
iverilog -g2012 -I"$here" -o "$build/reset_test.vvp" -s reset_test "${sources[@]}" "$here/reset_test.sv" \
    > "$build/reset_build.log" 2>&1 || { tail -30 "$build/reset_build.log"; exit 1; }
vvp -n "$build/reset_test.vvp" > "$build/reset_test.log" 2>&1 || { tail -20 "$build/reset_test.log"; exit 1; }
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$build/reset_test.log")
test -n "$unknown" || { tail -20 "$build/reset_test.log"; echo "the reset test printed no count" >&2; exit 1; }

# COLD START
# The short set opens with a cold start at FCW 23 + 93/128. Its output is line
# buffered, so the run can be stopped as soon as that case has printed its result.
iverilog -g2012 -I"$here" -o "$build/logic_bench.vvp" -s notoru_logic_bench "${sources[@]}" \
    "$here/notoru_logic_bench.sv" > "$build/bench_build.log" 2>&1 || { tail -30 "$build/bench_build.log"; exit 1; }
log="$build/cold_start.log"
stdbuf -oL vvp -n "$build/logic_bench.vvp" +short +corner=tt +table="$tables/tt.txt" > "$log" 2>&1 &
bench_pid=$!
result=""
while kill -0 "$bench_pid" 2>/dev/null; do
    result=$(grep -m1 -E '^(PASS|FAIL) start ' "$log" || true)
    if [ -n "$result" ]; then
        kill "$bench_pid" 2>/dev/null || true
        break
    fi
    sleep 2
done
wait "$bench_pid" 2>/dev/null || true
test -n "$result" || result=$(grep -m1 -E '^(PASS|FAIL) start ' "$log" || true)
test -n "$result" || { tail -20 "$log"; echo "the cold start printed no result" >&2; exit 1; }
echo "$result"

case "$result" in
    PASS*) start_failures=0 ;;
    *)     start_failures=1 ;;
esac
echo "gate_unknown_outputs = $unknown"
echo "gate_start_failures = $start_failures"
