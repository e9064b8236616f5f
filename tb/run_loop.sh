#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
build="$root/build/tb/loop"
export TMPDIR="${TMPDIR:-/tmp}"

models=(notoru_dco_model notoru_tdc_model notoru_retimer_model notoru_counter_model notoru_outdiv_model)

sources=("$here/notoru_measure_pkg.sv")
for name in "${models[@]}"; do sources+=("$root/model/$name.sv"); done
sources+=("$root"/rtl/*.sv)
sources+=("$here/notoru_loop_tb.sv")

mkdir -p "$build"
verilator --binary --timing -j 2 --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style \
    --top-module notoru_loop_tb --Mdir "$build" -o notoru_loop_tb \
    "${sources[@]}" > "$build/verilator.log" 2>&1 || { tail -30 "$build/verilator.log"; exit 1; }

"$build/notoru_loop_tb" "$@" | tee "$build/loop.log"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
    echo "loop bench exited with status $status" >&2
    exit "$status"
fi
grep -q "^logic.failures = 0$" "$build/loop.log"
