#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blockfit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
BUILD = ROOT / "build" / "tests" / "model_sv"
MODELS = ["notoru_dco_model", "notoru_tdc_model", "notoru_retimer_model", "notoru_counter_model",
          "notoru_outdiv_model"]
SOURCES = [str(ROOT / "model" / f"{m}.sv") for m in ["notoru_table_pkg"] + MODELS]
SOURCES.append(str(CASES / "model_check.sv"))


def build():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(BUILD / "check.vvp"), "-s", "model_check"] + SOURCES,
                   check=True, capture_output=True)
    environment = dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    subprocess.run(["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ps/1fs", "-Wno-fatal",
                    "-Wno-lint", "-Wno-style", "--top-module", "model_check", "--Mdir", str(BUILD / "vl"),
                    "-o", "check"] + SOURCES, check=True, capture_output=True, env=environment)
    return {"icarus": ["vvp", "-n", str(BUILD / "check.vvp")], "verilator": [str(BUILD / "vl" / "check")]}


def run(command, table):
    proc = subprocess.run(command + [f"+table={table}"], capture_output=True, text=True, timeout=120)
    return proc.returncode, proc.stdout + proc.stderr


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


simulators = build()
table = blockfit.read_table(CASES / "table_good.txt")
expected = blockfit.code_period(table, 5, 3, 64)
dead_coarse = blockfit.code_period(table, 1, 3, 64)
dead_medium = blockfit.code_period(table, 5, 1, 64)

for name, command in simulators.items():
    code, text = run(command, CASES / "table_good.txt")
    assert code == 0 and "\ndone" in text, (name, text[-500:])
    got = figures(text)

    # the model's period law matches the table mirror
    assert abs(got["period_ps"] - expected) < 1e-5, (name, got["period_ps"], expected)
    assert abs(got["period_seen_ps"] - expected) < 2e-3, (name, got["period_seen_ps"])
    assert abs(got["duty"] - 0.48) < 1e-4, (name, got["duty"])
    assert abs(got["start_ps"] - 120.0) < 1e-3, (name, got["start_ps"])

    # test hooks
    assert abs(got["drift_period_ps"] - 1.01 * expected) < 2e-3, (name, got["drift_period_ps"])
    assert abs(got["dead_coarse_period_ps"] - dead_coarse) < 2e-3, (name, got["dead_coarse_period_ps"])
    assert abs(got["dead_medium_period_ps"] - dead_medium) < 2e-3, (name, got["dead_medium_period_ps"])
    assert got["stopped_rises"] == 0 and got["stopped_level"] == 0, name
    assert got["overspeed_cycles"] > 0, name

    # block delays from the table
    assert abs(got["retimer_delay_ps"] - 22.0) < 1e-3, (name, got["retimer_delay_ps"])
    assert abs(got["counter_sample_delay_ps"] - 14.0) < 1e-3, (name, got["counter_sample_delay_ps"])

    # thermometer check: a clean code, one bubble allowed, two not
    assert got["bubbles_clean"] == 0 and got["bubbles_one"] == 1, name
    assert got["bubble_errors"] == 0, name

    # an unreadable table, a missing key, a garbled or short line stop the run
    for broken, message in (("no_such_table.txt", "cannot read table"), ("table_no_fine.txt", "no fine_ps"),
                            ("table_garbled.txt", "garbled tap_ps"), ("table_short.txt", "needs 6 numbers")):
        code, text = run(command, CASES / broken)
        assert code != 0 or "FATAL" in text or "Fatal" in text, (name, broken)
        assert message in text and "\ndone" not in text, (name, broken, text[-300:])

print("test_model_sv: all checks passed")
