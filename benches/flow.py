#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
RESULTS = Path("results/asap7/notoru_ctrl/base")
REPORTS = Path("reports/asap7/notoru_ctrl/base")
LOGS = Path("logs/asap7/notoru_ctrl/base")

NUMBER = r"(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
TIME_UNIT = re.compile(r"^\s*time\s+1(ps|ns)\s*$", re.M)
WORST = re.compile(rf"^worst slack (max|min) (\S+)\s*$", re.M)
AREA = re.compile(rf"^Design area {NUMBER} u(?:m)?\^2 ", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
DRC_COUNT = re.compile(r"Number of violations = (\d+)")
INSTANCE = re.compile(r"^\s*[A-Za-z]\w*_ASAP7_75t_[RLS]L?\s+\S+\s*\(", re.M)
STAT_MODULE = re.compile(r"^=== (\S+) ===\s*$", re.M)
STAT_TOTAL = re.compile(r"^\s*(\S+)\s+\S+\s+cells\s*$", re.M)
STAT_CELL = re.compile(r"^\s*(\S+)\s+\S+\s+([A-Za-z]\w*_ASAP7_75t_[RLS]L?)\s*$", re.M)
FIGURE = re.compile(rf"^(gate_unknown_outputs|gate_start_failures) = (\d+)\s*$", re.M)


class FlowError(RuntimeError):
    pass


# REPORT PARSING

def corner_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing report."""
    units = TIME_UNIT.findall(text)
    if len(units) != 1:
        raise FlowError("the timing report gives no single time unit")
    scale = 1e-3 if units[0] == "ps" else 1.0
    found = {}
    for kind, value in WORST.findall(text):
        if kind in found:
            raise FlowError(f"two worst {kind} slack lines")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"worst {kind} slack '{value}' is no number")
        found[kind] = float(value) * scale
    if set(found) != {"max", "min"}:
        raise FlowError("the timing report lacks a worst setup or hold slack")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners, from {corner: report text}."""
    if set(reports) != set(CORNERS):
        raise FlowError(f"timing reports for {sorted(reports)}, not {list(CORNERS)}")
    slacks = {corner: corner_slacks(text) for corner, text in reports.items()}
    return min(s[0] for s in slacks.values()), min(s[1] for s in slacks.values()), slacks


def route_violations(drc_report, route_log):
    """Violations left by detailed routing. The report's entries and the router's
    last count must agree."""
    counts = DRC_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    entries = len(DRC_ENTRY.findall(drc_report))
    if entries != int(counts[-1]):
        raise FlowError(f"the DRC report lists {entries} violations, the router counted {counts[-1]}")
    return entries


def design_area(text):
    found = AREA.findall(text)
    if len(found) != 1:
        raise FlowError("the timing report gives no single design area")
    return float(found[0])


def cell_count(netlist):
    count = len(INSTANCE.findall(netlist))
    if count == 0:
        raise FlowError("the routed netlist holds no cell")
    return count


def synth_figures(stat, netlist):
    """Cells and flip-flops after synthesis, from the synth stat report. The report's
    cell lines must add up to its total, and the total must match the netlist."""
    if STAT_MODULE.findall(stat) != ["notoru_ctrl"]:
        raise FlowError("the synth stat report holds no single flat notoru_ctrl")
    totals = STAT_TOTAL.findall(stat)
    lines = STAT_CELL.findall(stat)
    if len(totals) != 1 or not lines:
        raise FlowError("the synth stat report gives no single cell total and cell lines")
    if not all(value.isdigit() for value in totals + [count for count, _ in lines]):
        raise FlowError("a count in the synth stat report is no whole number")
    cells = int(totals[0])
    if sum(int(count) for count, _ in lines) != cells:
        raise FlowError(f"the synth stat report's cell lines do not add up to {cells}")
    flops = sum(int(count) for count, name in lines if name.startswith(("DFF", "SDF")))
    if flops == 0:
        raise FlowError("the synth stat report lists no flip-flop")
    listed = cell_count(netlist)
    if listed != cells:
        raise FlowError(f"the synthesis netlist holds {listed} cells, its stat report {cells}")
    return cells, flops


def gate_figures(text):
    found = dict(FIGURE.findall(text))
    if set(found) != {"gate_unknown_outputs", "gate_start_failures"}:
        raise FlowError("the gate-level run printed no result")
    return {name: int(value) for name, value in found.items()}


# RUN

def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run(command, log):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stdout.write("".join(read(log).splitlines(True)[-30:]))
        raise FlowError(f"{' '.join(map(str, command))} failed")


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = Path(os.environ.get("BENCH_ROOT", ROOT / "build")) / "flow"
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(["bash", ROOT / "flow/run_flow.sh", orfs], work / "run_flow.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    flow_seconds = time.monotonic() - start
    flow_cpu_seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    reports = {corner: read(orfs / f"timing_{corner}.rpt") for corner in CORNERS}
    setup, hold, slacks = worst_slacks(reports)
    violations = route_violations(read(orfs / REPORTS / "5_route_drc.rpt"), read(orfs / LOGS / "5_2_route.log"))
    area = design_area(reports["slow"])
    cells = cell_count(read(orfs / RESULTS / "6_final.v"))
    synth_cells, synth_flops = synth_figures(read(orfs / REPORTS / "synth_stat.txt"),
                                             read(orfs / RESULTS / "1_2_yosys.v"))

    start = time.monotonic()
    run(["bash", ROOT / "tb/run_gate.sh", orfs / RESULTS / "6_final.v", work / "gate"], work / "gate.log")
    gate_seconds = time.monotonic() - start
    gate = gate_figures(read(work / "gate.log"))

    figures = dict(route_violations=violations, setup_slack_ns=setup, hold_slack_ns=hold)
    for corner, (corner_setup, corner_hold) in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = corner_setup
        figures[f"hold_slack_{corner}_ns"] = corner_hold
    figures.update(cells=cells, synth_cells=synth_cells, synth_flops=synth_flops, area_um2=area, **gate,
                   flow_seconds=flow_seconds, flow_cpu_seconds=flow_cpu_seconds, gate_seconds=gate_seconds,
                   sim_seconds=flow_seconds + gate_seconds)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise FlowError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
