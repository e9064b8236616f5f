import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tests"))
import wire_table  # noqa: E402
from testrun import run_tests  # noqa: E402


def spec_folder(logs):
    base = Path(tempfile.mkdtemp())
    for (bench, run), text in logs.items():
        (base / bench / run).mkdir(parents=True)
        (base / bench / run / "command.log").write_text(text)
    return base


def test_values_by_wire_scale():
    base = spec_folder({("tdc", "tt"): "step_ps = 8.5\n",
                        ("tdc", "tt_wire_scale_2"): "note: x\nstep_ps = 9.25\n"})
    text = wire_table.table(base, "test run")
    block = text.split("(tdc.step_ps)")[1].split("   * -")[0].split("\n")
    values = [line.split("- ")[1] for line in block if line.strip().startswith("- ")]
    assert values[:3] == ["ps", "8.5", "9.25"], values
    assert values[3:] == ["not run"] * 4, values


def test_missing_figure():
    base = spec_folder({("tdc", "ss"): "chain_ps = 400\n", ("dco", "tt"): "f_low_ghz = 2.2\n"})
    text = wire_table.table(base, "test run")
    assert "missing" in text.split("(tdc.step_ps)")[1].split("   * -")[0]


def test_garbled_line_fails():
    base = spec_folder({("tdc", "tt"): "step_ps = 8.5ps\n"})
    try:
        wire_table.table(base, "test run")
    except wire_table.TableError:
        return
    raise AssertionError("a garbled figure line was accepted")


def test_no_output_fails():
    for base in (Path(tempfile.mkdtemp()) / "absent", spec_folder({("x", "tt"): "a = 1\n"})):
        try:
            wire_table.table(base, "test run")
        except wire_table.TableError:
            continue
        raise AssertionError(f"{base}: a table without figures was written")


if __name__ == "__main__":
    run_tests(globals())
