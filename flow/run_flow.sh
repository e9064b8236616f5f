#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"

# run_flow.sh WORK runs the whole flow; run_flow.sh WORK synth stops after synthesis.
if [ $# -lt 1 ] || [ $# -gt 2 ] || { [ $# -eq 2 ] && [ "$2" != synth ]; }; then
    echo "usage: run_flow.sh WORK [synth]" >&2
    exit 2
fi
mkdir -p "$1"
work="$(cd "$1" && pwd)"
results="$work/results/asap7/notoru_ctrl/base"

export NOTORU_ROOT="$root"
export TMPDIR=/tmp
# The flow takes every core that the process may use, whatever OMP_NUM_THREADS says, since
# global and detailed routing take most of its time and in the sign-off run they come after
# most other benches have ended.
unset OMP_NUM_THREADS OMP_THREAD_LIMIT
# A variable given on an outer make's command line (make bench-power CORNER=tt) reaches
# the flow's make through MAKEFLAGS and would override the flow's own CORNER = WC.
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$(nproc)")

# LIBERTY LISTS
for corner in SLOW FAST TC_NLDM; do
    name=$(echo "$corner" | tr 'A-Z' 'a-z' | sed 's/tc_nldm/typical/')
    "${orfs[@]}" -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p" | tr ' ' '\n' \
        | sed '/^$/d' > "$work/libs_$name.txt"
    test -s "$work/libs_$name.txt" || { echo "no Liberty list for $corner" >&2; exit 1; }
done

# SYNTHESIS ONLY
if [ "${2:-}" = synth ]; then
    "${orfs[@]}" synth > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }
    test -s "$results/1_2_yosys.v" || { echo "synthesis wrote no netlist" >&2; exit 1; }
    exit 0
fi

# STOCK FLOW
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }
for file in 6_final.odb 6_final.v 6_final.spef; do
    test -s "$results/$file" || { echo "the flow wrote no $file" >&2; exit 1; }
done

# TIMING, ONE CORNER LOADED AT A TIME
for corner in slow fast; do
    NOTORU_CORNER=$corner NOTORU_RESULTS="$results" NOTORU_SDC="$here/notoru_ctrl.sdc" \
        NOTORU_LIBS="$work/libs_$corner.txt" \
        openroad -no_splash -threads 2 -exit "$here/corner_timing.tcl" > "$work/timing_$corner.rpt" 2>&1 \
        || { tail -40 "$work/timing_$corner.rpt"; exit 1; }
done
