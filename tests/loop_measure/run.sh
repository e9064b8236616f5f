#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="$root/build/tb/measure"
export TMPDIR="${TMPDIR:-/tmp}"

mkdir -p "$build"
verilator --binary -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module measure_test --Mdir "$build" \
    -o measure_test "$root/tb/notoru_measure_pkg.sv" "$here/measure_test.sv" > "$build/verilator.log" 2>&1 \
    || { tail -30 "$build/verilator.log"; exit 1; }
"$build/measure_test"
