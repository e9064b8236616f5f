import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import times  # noqa: E402


def must_fail(call, *args):
    try:
        call(*args)
    except times.TimesError:
        return
    raise AssertionError(f"{call.__name__} accepted bad input")


def sign_off_tree(logs):
    """A sign-off output folder holding the given command logs, by path below it."""
    root = Path(tempfile.mkdtemp())
    for path, text in logs.items():
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)
    return root


# ONE LOG

def test_log_times():
    assert times.log_times("devices = 78\nsim_seconds = 183.25\ncount_error = 0\n") == [("", 183.25)]
    logic = times.log_times("failures = 0\nverilator_seconds = 102.0\nicarus_seconds = 193.5\n")
    assert logic == [("verilator", 102.0), ("icarus", 193.5)], logic
    assert times.log_times("transistor_run_seconds = 900\nsim_seconds = 1200\n") == [("", 1200.0)]


def test_log_without_time():
    assert times.log_times("") == [("", "no time line")]
    assert times.log_times("devices = 78\nmodel_seconds = 40\n") == [("", "no time line")]
    assert times.log_times("loop bench failed: sim_seconds missing\n") == [("", "no time line")]
    for garbled in ("sim_seconds = \n", "sim_seconds = 12.5 s\n", "sim_seconds = nan\n",
                    "sim_seconds = -3\n", "sim_seconds = inf\n"):
        (label, value), = times.log_times(garbled)
        assert isinstance(value, str) and value.startswith("garbled"), (garbled, value)


# A WHOLE RUN

def test_totals():
    root = sign_off_tree({
        "spec/dco/tt/command.log": "sim_seconds = 100.5\n",
        "spec/dco/tt_wire_scale_2/command.log": "sim_seconds = 50.25\n",
        "spec/logic/tt/command.log": "verilator_seconds = 10\nicarus_seconds = 30\n",
        "spec/monitor/ss/command.log": "count_error = 0\n",
        "faults/slip/run/spec/dco/ff/command.log": "sim_seconds = 7\n",
    })
    rows = times.collect(root)
    assert ("dco", "tt", 100.5) in rows and ("dco", "tt_wire_scale_2", 50.25) in rows, rows
    assert ("dco", "ff fault slip", 7.0) in rows, rows
    assert ("logic", "tt verilator", 10.0) in rows and ("logic", "tt icarus", 30.0) in rows, rows
    assert ("monitor", "ss", "no time line") in rows, rows
    text = times.table(rows)
    lines = [line.split() for line in text.split("\n")]
    assert ["dco", "total", "157.8"] in lines, text
    assert ["logic", "total", "40.0"] in lines, text
    assert ["monitor", "ss", "no", "time", "line"] in lines, text
    assert ["monitor", "total", "no", "time", "line"] in lines, text
    assert ["all", "total", "197.8", "(1", "runs", "without", "a", "time", "left", "out)"] in lines, text
    assert not any(line[-1] == "0.0" for line in lines), text


def test_older_logs():
    root = sign_off_tree({"spec/dco/tt/command.log": "sim_seconds = 100.5\n",
                          "spec/tdc/tt/command.log": "sim_seconds = 20\n"})
    old = root / "spec" / "dco" / "tt" / "command.log"
    os.utime(old, (1000.0, 1000.0))
    rows = times.collect(root, since=2000.0)
    assert rows == [("dco", "tt", "log from an older run"), ("tdc", "tt", 20.0)], rows
    assert times.collect(root) == [("dco", "tt", 100.5), ("tdc", "tt", 20.0)]


def test_missing_run():
    must_fail(times.collect, Path(tempfile.mkdtemp()) / "absent")
    must_fail(times.collect, sign_off_tree({"spec/dco/tt/notes.txt": "sim_seconds = 1\n"}))


if __name__ == "__main__":
    from testrun import run_tests
    run_tests(globals())
