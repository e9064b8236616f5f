#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIME_NAMES = ("sim_seconds", "verilator_seconds", "icarus_seconds")
TIME_LINE = re.compile(rf"^({'|'.join(TIME_NAMES)})\s*=\s*(.*?)\s*$", re.M)


class TimesError(RuntimeError):
    pass


def log_times(text):
    """Time lines of one command log as [(label, seconds or a note)]. A log with no time line
    gives one note, and a value that is no number is noted, never read as zero."""
    found = TIME_LINE.findall(text)
    if not found:
        return [("", "no time line")]
    times = []
    for name, value in found:
        label = "" if name == "sim_seconds" else name.replace("_seconds", "")
        try:
            seconds = float(value)
        except ValueError:
            seconds = math.nan
        if math.isfinite(seconds) and seconds >= 0:
            times.append((label, seconds))
        else:
            times.append((label, f"garbled time line '{name} = {value}'"))
    return times


def collect(run_root, since=None):
    """Rows (bench, run, seconds or note) from every command log of a sign-off run, the
    planted-fault reruns included. A log written before since (epoch seconds) is an older
    run's, and is noted instead of read."""
    run_root = Path(run_root)
    if not run_root.is_dir():
        raise TimesError(f"{run_root}: no sign-off output")
    logs = [(log, log.parts[-3], log.parts[-2], "")
            for log in sorted(run_root.glob("spec/*/*/command.log"))]
    logs += [(log, log.parts[-3], log.parts[-2], f"fault {log.parts[-6]}")
             for log in sorted(run_root.glob("faults/*/run/spec/*/*/command.log"))]
    if not logs:
        raise TimesError(f"{run_root}: no command logs")
    rows = []
    for log, bench, run, fault in logs:
        if since is not None and log.stat().st_mtime < since:
            rows.append((bench, " ".join(filter(None, (run, fault))), "log from an older run"))
            continue
        rows += [(bench, " ".join(filter(None, (run, label, fault))), value)
                 for label, value in log_times(log.read_text())]
    return rows


def table(rows):
    """The table as text, with a total for each bench and for the run. A total that leaves
    out runs without a time says how many."""
    width = max(len(run) for _, run, _ in rows) + 2

    def total_line(bench, values):
        timed = [v for v in values if isinstance(v, float)]
        if not timed:
            return f"{bench:14}{'total':{width}}  no time line"
        line = f"{bench:14}{'total':{width}}{sum(timed):10.1f}"
        if len(timed) < len(values):
            line += f"  ({len(values) - len(timed)} runs without a time left out)"
        return line

    lines = [f"{'bench':14}{'run':{width}}{'seconds':>10}"]
    for bench in sorted({b for b, _, _ in rows}):
        values = [value for b, _, value in rows if b == bench]
        for _, run, value in [r for r in rows if r[0] == bench]:
            if isinstance(value, float):
                lines.append(f"{bench:14}{run:{width}}{value:10.1f}")
            else:
                lines.append(f"{bench:14}{run:{width}}  {value}")
        lines.append(total_line(bench, values))
    lines.append(total_line("all", [value for _, _, value in rows]))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU seconds of each bench run in a sign-off run")
    parser.add_argument("run_root", nargs="?", default=ROOT / "build" / "signoff" / "notoru")
    parser.add_argument("--since", type=float, help="epoch seconds at which this run began")
    args = parser.parse_args()
    try:
        print(table(collect(args.run_root, args.since)))
    except (TimesError, OSError) as error:
        print(f"bench times: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
