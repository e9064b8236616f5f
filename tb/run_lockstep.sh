#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"

# run_lockstep.sh MODULE CYCLES SEED [REVISION]
# Builds tb/lockstep_MODULE.sv in Verilator beside the logic of REVISION, its modules
# renamed with a _reference suffix, and runs CYCLES random cycles from SEED.
if [ $# -lt 3 ] || [ $# -gt 4 ]; then
    echo "usage: run_lockstep.sh MODULE CYCLES SEED [REVISION]" >&2
    exit 2
fi
module="$1"
cycles="$2"
seed="$3"
revision="${4:-4a6f361}"
bench="$here/lockstep_$module.sv"
build="${LOCKSTEP_DIR:-$root/build/tb/lockstep}/$module"
export TMPDIR="${TMPDIR:-/tmp}"

test -r "$bench" || { echo "no bench $bench" >&2; exit 1; }
git -C "$root" rev-parse --verify -q "$revision^{commit}" > /dev/null \
    || { echo "no revision $revision in this clone" >&2; exit 1; }
rm -rf "$build"
mkdir -p "$build/reference"

# REFERENCE LOGIC
git -C "$root" ls-tree --name-only "$revision" rtl/ | grep '\.sv$' > "$build/reference/files.txt"
test -s "$build/reference/files.txt" || { echo "revision $revision holds no logic" >&2; exit 1; }
while read -r path; do
    git -C "$root" show "$revision:$path" \
        | sed -E 's/\b(notoru_[a-z_]+)\b/\1_reference/g' > "$build/reference/$(basename "$path")"
done < "$build/reference/files.txt"

# BUILD AND RUN
verilator --binary -j 1 -Wno-fatal -Wno-lint -Wno-style --x-assign unique --x-initial unique \
    --top-module "lockstep_$module" -Mdir "$build/obj" \
    "$bench" "$root"/rtl/*.sv "$build"/reference/*.sv > "$build/verilator.log" 2>&1 \
    || { tail -30 "$build/verilator.log"; exit 1; }
"$build/obj/Vlockstep_$module" +cycles="$cycles" +seed="$seed" +verilator+rand+reset+2 \
    +verilator+seed+"$seed" | tee "$build/run.log"
grep -q "^lockstep\.cycles = $cycles$" "$build/run.log" || { echo "the bench did not finish $cycles cycles" >&2; exit 1; }
grep -q "^lockstep\.mismatches = 0$" "$build/run.log"
