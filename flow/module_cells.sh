#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
work="${1:-$root/build/cells}"
libs="$FLOW_HOME/platforms/asap7/lib/NLDM"
export TMPDIR=/tmp

# The flow's synthesis flattens the logic, so its report has one total. This maps each
# module on its own with the same slow Liberty and ABC period, and comes out a few per
# cent below the flow, which also buffers high fanout.
mkdir -p "$work"
liberty=()
for group in SIMPLE INVBUF AO OA SEQ; do
    file=$(ls "$libs"/asap7sc7p5t_${group}_RVT_SS_nldm_*.lib* | head -n 1)
    test -r "$file" || { echo "no $group Liberty in $libs" >&2; exit 1; }
    liberty+=("$file")
done

cat > "$work/module_cells.ys" <<SCRIPT
read_slang $(ls "$root"/rtl/*.sv | tr '\n' ' ') --top notoru_ctrl --keep-hierarchy
hierarchy -top notoru_ctrl
synth -top notoru_ctrl
dfflibmap -liberty ${liberty[4]}
abc -D 3200 $(printf -- '-liberty %s ' "${liberty[@]:0:4}") -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*
opt_clean
stat
SCRIPT
yosys -q -l "$work/module_cells.log" "$work/module_cells.ys" > /dev/null

# PER MODULE
start=$(grep -n "Printing statistics" "$work/module_cells.log" | tail -n 1 | cut -d: -f1)
test -n "$start" || { echo "yosys printed no statistics" >&2; exit 1; }
tail -n +"$start" "$work/module_cells.log" | awk '
    /^=== / { split($2, part, "$"); name = part[1]; instance = part[2]; sub(/^notoru_ctrl\.?/, "", instance)
              if ($2 == "design") instance = "total"; else if (instance == "") instance = "(top)" }
    /^ +[0-9]+ +[-0-9.E+]* *cells$/ { cells[instance] = $1; module[instance] = name }
    /DFF/ { flops[instance] += $1 }
    /DFFASR/ { reset[instance] += $1 }
    END {
        for (key in cells) if (key != "total")
            printf "%-40s %-24s %7d %6d %6d\n", key, module[key], cells[key], flops[key], reset[key] | "sort"
        close("sort")
        printf "%-40s %-24s %7d %6d %6d\n", "total", "", cells["total"], flops["total"], reset["total"]
    }' > "$work/module_cells.body"
test -s "$work/module_cells.body" || { echo "no module counts" >&2; exit 1; }
{ printf "%-40s %-24s %7s %6s %6s\n" instance module cells flops async; cat "$work/module_cells.body"; } > "$work/module_cells.txt"
cat "$work/module_cells.txt"
