#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
build="${SIGNOFF_DIR:-$root/build/tb/reset}"

models=(notoru_dco_model notoru_tdc_model notoru_retimer_model notoru_counter_model notoru_outdiv_model)

sources=("$root/model/notoru_table_pkg.sv")
for name in "${models[@]}"; do sources+=("$root/model/$name.sv"); done
sources+=("$root"/rtl/*.sv)
sources+=("$here/reset_test.sv")

mkdir -p "$build"
iverilog -g2012 -I"$here" -o "$build/reset_test.vvp" -s reset_test "${sources[@]}" > "$build/iverilog.log" 2>&1 \
    || { cat "$build/iverilog.log"; exit 1; }
vvp -n "$build/reset_test.vvp" | tee "$build/reset_test.log"
grep -q "^unknown_outputs = 0$" "$build/reset_test.log"
