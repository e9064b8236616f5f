#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
preset="${1:-$here/notoru_preset_example.svh}"
build="${2:-$root/build/tb/cosim}"
rtl="$root/rtl"

mkdir -p "$build"
cp "$preset" "$build/notoru_preset.svh"
cd "$build"
rm -rf _obj_dir .so notoru_cosim.so

# vlnggen names its library after the first argument ending in .v, and none
# does here, so the library comes out as ".so" and is renamed.
sources=("$rtl"/*.sv)
if [ ! -f "${sources[0]}" ]; then
    echo "no logic sources in $rtl" >&2
    exit 1
fi
ngspice vlnggen -- -I"$build" --timescale 1ps/1ps --top-module notoru_cosim \
    "${sources[@]}" "$here/notoru_cosim.sv" > vlnggen.log 2>&1

if [ ! -f .so ]; then
    tail -20 vlnggen.log
    echo "vlnggen failed, see $build/vlnggen.log" >&2
    exit 1
fi
mv .so notoru_cosim.so
echo "$build/notoru_cosim.so"
