#!/usr/bin/env python3
import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
CONFIGS = [ROOT / "signoff" / "notoru.limits.toml", ROOT / "signoff" / "notoru.toml"]
DOC = ROOT / "doc" / "crossings.rst"
RUNS = ROOT / "build" / "crossings"
CROSSINGS = ["ss_cold", "ff_hot", "ff_hot_low", "tt_cap_low", "tt_cap_high"]
MAX_PROCESSES = 2


class Bench:
    def __init__(self, name, title, shown, processes=1):
        self.name = name
        self.title = title
        self.command = f"python3 benches/{name}.py"
        self.shown = shown            # figure name and column heading
        self.processes = processes    # ngspice runs the bench keeps going at once


BENCHES = {bench.name: bench for bench in [
    Bench("dco", "DCO", [("f_low_ghz", "f_low (GHz)"), ("f_high_ghz", "f_high (GHz)"),
                         ("overlap_pct", "Overlap (%)"),
                         ("medium_range_coarse_steps", "Medium range (coarse steps)"),
                         ("fine_ratio_error_pct", "Fine ratio error (%)"),
                         ("medium_carry_lsb", "Medium carry (LSB)"),
                         ("fine_carry_lsb", "Fine carry (LSB)")]),
    Bench("tdc", "TDC, refbuf and retimer boundary",
          [("step_ps", "Step (ps)"), ("chain_ps", "Chain (ps)"),
           ("sample_mismatch", "Sample mismatch"), ("hold_errors", "Hold errors"),
           ("mid_rail_taps", "Mid-rail taps"),
           ("boundary_difference_taps", "Boundary difference (taps)")]),
    Bench("clocking", "Refbuf, retimer and counter",
          [("refbuf_rise_ps", "FREF rise (ps)"),
           ("ckr_delay_worst_ps", "CKV fall to CKR, worst (ps)"),
           ("retimer_margin_ps", "Retimer margin (ps)"),
           ("counter_errors", "Counter errors"),
           ("counter_setup_margin_ps", "Counter setup, least (ps)"),
           ("counter_hold_margin_ps", "Counter hold, least (ps)")],
          processes=2),
    Bench("monitor", "Output and monitor dividers",
          [("count_4g0", "Count at 4.0 GHz"), ("expected_4g0", "Expected at 4.0 GHz"),
           ("count_6g0", "Count at 6.0 GHz"), ("expected_6g0", "Expected at 6.0 GHz"),
           ("count_error", "Count error")]),
]}


# ROWS

def load_rows(paths=CONFIGS):
    rows = []
    for path in paths:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    if not rows:
        raise ValueError("no [[spec]] rows found")
    return rows


def conditions(crossing):
    spec = spicerun.CORNERS[crossing]
    return dict(process=spec["process"].lower(), vdd=spec["vdd"], temp=spec["temp"],
                cap_scale=spec["cap_scale"], wire_scale=1)


def rows_for(rows, bench, crossing):
    """Rows whose figure this bench prints and whose conditions the crossing meets."""
    where = conditions(crossing)
    chosen = []
    for row in rows:
        if row["figure"].split(".", 1)[0] != bench:
            continue
        if "corners" in row and where["process"] not in row["corners"]:
            continue
        at = row.get("at", {})
        if any(key not in where or not math.isclose(float(value), where[key])
               for key, value in at.items()):
            continue
        chosen.append(row)
    return chosen


def judge(row, figures, run_ok):
    """'pass' or 'fail' for one row. A failed run or a missing figure fails."""
    name = row["figure"].split(".", 1)[1]
    value = figures.get(name)
    if not run_ok or value is None or not math.isfinite(value):
        return "fail"
    if "min" in row and value < row["min"]:
        return "fail"
    if "max" in row and value > row["max"]:
        return "fail"
    return "pass"


# RUNS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


def parse_figures(text):
    """Every 'name = number' line a bench printed; the last value of a name wins."""
    figures = {}
    for match in re.finditer(rf"^(\w+)\s*=\s*({NUMBER})\s*$", text, re.M | re.I):
        figures[match.group(1)] = float(match.group(2))
    return figures


class Slots:
    """Counts the ngspice runs under way so that no more than the limit run at once."""

    def __init__(self, limit):
        self.limit = limit
        self.used = 0
        self.condition = threading.Condition()

    def take(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.used + count <= self.limit)
            self.used += count

    def give(self, count):
        with self.condition:
            self.used -= count
            self.condition.notify_all()


def run_one(bench, crossing, slots, runs):
    folder = runs / f"{bench.name}_{crossing}"
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, CORNER=crossing, WIRE_SCALE="1", BENCH_ROOT=str(folder), TMPDIR="/tmp")
    for key in [k for k in env if k.startswith("SIGNOFF_")]:
        del env[key]
    slots.take(bench.processes)
    started = datetime.datetime.now(datetime.timezone.utc)
    try:
        proc = subprocess.run(bench.command.split(), cwd=ROOT, env=env,
                              capture_output=True, text=True)
    finally:
        slots.give(bench.processes)
    (folder / "stdout.txt").write_text(proc.stdout)
    (folder / "stderr.txt").write_text(proc.stderr)
    figures = parse_figures(proc.stdout)
    result = dict(bench=bench.name, crossing=crossing, returncode=proc.returncode,
                  figures=figures, date=started.strftime("%Y-%m-%d %H:%M UTC"),
                  command=f"CORNER={crossing} WIRE_SCALE=1 BENCH_ROOT={rel(folder)} {bench.command}",
                  netlists=netlist_state(),
                  folder=rel(folder / bench.name / crossing))
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    state = "ok" if proc.returncode == 0 else f"failed (exit {proc.returncode})"
    print(f"{bench.name} at {crossing}: {state}, {len(figures)} figures", flush=True)
    return result


def collect(bench, crossing, runs):
    """The result that an earlier run left; a missing or garbled one counts as a failed run."""
    path = runs / f"{bench.name}_{crossing}" / "result.json"
    try:
        result = json.loads(path.read_text())
        if result["bench"] != bench.name or result["crossing"] != crossing:
            raise ValueError(f"{path} holds another run")
        return result
    except (OSError, ValueError, KeyError) as error:
        print(f"{bench.name} at {crossing}: no result ({error})", flush=True)
        return dict(bench=bench.name, crossing=crossing, returncode=None, figures={},
                    date="not run", command="none", folder=rel(path.parent), netlists="unknown")


def netlist_state():
    """Commit of the tree, and whether its circuits or benches differ from it."""
    def git(*words):
        proc = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return proc.stdout.strip() if proc.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD")
    if commit is None:
        return "unknown"
    changed = git("status", "--porcelain", "--", "spice", "benches")
    return f"{commit} with local changes" if changed else commit


def rel(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# REPORT

def fmt(value):
    if value is None:
        return "missing"
    if not math.isfinite(value):
        return str(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:#.3g}".rstrip(".") if abs(value) < 100 else f"{value:.0f}"


def table(headings, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [headings] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out


def section(bench, results, rows):
    """The text of one bench's section, from its results at each crossing."""
    out = [bench.title, "-" * len(bench.title), ""]
    figures_lines, run_lines = [], []
    for result in results:
        ok = result["returncode"] == 0
        figures = result["figures"]
        verdicts = [f"{row['name']} {judge(row, figures, ok)}"
                    for row in rows_for(rows, bench.name, result["crossing"])]
        judged = ", ".join(verdicts) if verdicts else "no row"
        if result["returncode"] is None:
            judged = f"no result, {judged}"
        elif not ok:
            judged = f"run failed (exit {result['returncode']}), {judged}"
        figures_lines.append([result["crossing"]] + [fmt(figures.get(name))
                                                     for name, _ in bench.shown] + [judged])
        run_lines.append([result["crossing"], f"``{result['command']}``",
                          f"``{result['folder']}``", result["netlists"], result["date"],
                          fmt(figures.get("sim_seconds"))])
    out += table(["Crossing"] + [heading for _, heading in bench.shown] + ["Rows"],
                 figures_lines) + [""]
    out += table(["Crossing", "Command", "Run folder", "Netlists", "Date", "sim_seconds"],
                 run_lines) + [""]
    return "\n".join(out)


HEAD = """.. Generated by make crossings (benches/crossings.py). Do not edit.

Corner crossings
================

Each block's shortest bench runs once at the crossings below, outside the
sign-off run. A row is judged at a crossing when its bench printed the figure
and its conditions hold there. Rows at doubled wire loads are not judged,
because every crossing runs at wire_scale 1. A failed run or a missing figure
fails every row of its bench.

"""


def scaled_cells():
    """Leaf cells whose netlists use cap_scale."""
    return sorted(path.stem for path in (ROOT / "spice").glob("*.sp")
                  if "cap_scale" in path.read_text())


def crossings_table():
    cells = scaled_cells()
    note = (f"Only the netlists of {', '.join(cells)} scale their capacitors with cap_scale, "
            "so at tt_cap_low and tt_cap_high the other benches repeat tt." if cells else
            "No netlist scales its capacitors with cap_scale.")
    note = textwrap.fill(note, 79) + "\n\n"
    lines = []
    for name in CROSSINGS:
        spec = spicerun.CORNERS[name]
        lines.append([name, spec["process"].lower(), f"{spec['vdd']:.3f} V", f"{spec['temp']:g} C",
                      f"{(spec['cap_scale'] - 1) * 100:+.0f} %"])
    return note + "\n".join(table(["Crossing", "Process", "Supply", "Temperature", "Capacitors"],
                                  lines)) + "\n\n"


def split_sections(text):
    """Earlier bench sections of the document by title, kept word for word."""
    kept = {}
    for bench in BENCHES.values():
        start = text.find(f"\n{bench.title}\n{'-' * len(bench.title)}\n")
        if start < 0:
            continue
        rest = text[start + 1:]
        ends = [rest.find(f"\n{other.title}\n{'-' * len(other.title)}\n")
                for other in BENCHES.values() if other is not bench]
        ends = [end for end in ends if end > 0]
        kept[bench.name] = (rest[:min(ends)] if ends else rest).rstrip("\n") + "\n"
    return kept


def write_doc(path, new_sections, old_text=""):
    kept = split_sections(old_text)
    kept.update(new_sections)
    body = [kept[name] for name in BENCHES if name in kept]
    Path(path).write_text(HEAD + crossings_table() + "\n".join(body))


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run block benches at the corner crossings")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--collect", action="store_true",
                        help="write the document from the last runs in --runs, running nothing")
    parser.add_argument("--jobs", type=int, default=MAX_PROCESSES, choices=range(1, MAX_PROCESSES + 1),
                        help="ngspice runs at once")
    options = parser.parse_args(argv)
    names = [name for name in options.benches.split(",") if name]
    chosen = [name for name in options.crossings.split(",") if name]
    unknown = [name for name in names if name not in BENCHES]
    unknown += [name for name in chosen if name not in CROSSINGS]
    if unknown or not names or not chosen:
        parser.error(f"unknown or empty bench or crossing list: {' '.join(unknown)}")
    benches = [BENCHES[name] for name in names]
    rows = load_rows()

    # a bench that runs two decks at once takes both slots
    slots = Slots(options.jobs)
    jobs = [(bench, crossing) for bench in benches for crossing in chosen]
    if any(bench.processes > options.jobs for bench, _ in jobs):
        parser.error(f"a chosen bench runs more than {options.jobs} decks at once")
    if options.collect:
        results = [collect(*job, Path(options.runs)) for job in jobs]
    else:
        with ThreadPoolExecutor(options.jobs) as pool:
            results = list(pool.map(lambda job: run_one(*job, slots, Path(options.runs)), jobs))

    doc = Path(options.doc)
    old = doc.read_text() if doc.exists() else ""
    write_doc(doc, {bench.name: section(bench, [r for r in results if r["bench"] == bench.name],
                                        rows) for bench in benches}, old)

    failed = [f"{r['bench']} at {r['crossing']}" for r in results
              if r["returncode"] != 0 or any(
                  judge(row, r["figures"], True) == "fail"
                  for row in rows_for(rows, r["bench"], r["crossing"]))]
    print(f"wrote {rel(doc)}; " + (f"failed: {', '.join(failed)}" if failed else "every row passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
