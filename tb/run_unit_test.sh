#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
build="$root/build/tb/unit"

mkdir -p "$build"
iverilog -g2012 -o "$build/unit_test.vvp" -s unit_test "$here/unit_test.sv" \
    "$root/rtl/notoru_tdc_level.sv" "$root/rtl/notoru_tdc_decode.sv" "$root/rtl/notoru_tdc_period.sv" "$root/rtl/notoru_upper_counter.sv" \
    "$root/rtl/notoru_reciprocal.sv" "$root/rtl/notoru_multiplier.sv" "$root/rtl/notoru_filter.sv" \
    > "$build/iverilog.log" 2>&1 || { cat "$build/iverilog.log"; exit 1; }
vvp -n "$build/unit_test.vvp" | tee "$build/unit_test.log"
grep -q "^unit.failures = 0$" "$build/unit_test.log"
