#!/usr/bin/env python3
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE))
import blockfit  # noqa: E402
import phase  # noqa: E402
import power  # noqa: E402
import testrun  # noqa: E402

CASES = HERE / "cases" / "power"
VDD = 0.7
PERIOD = 4e-9


def raises(function, *args):
    try:
        function(*args)
    except (ValueError, OSError):
        return True
    return False


def supply_wave(stop, step=7e-12):
    """FREF and a supply current at an uneven step: 1 mA steady, plus 4 mA pulses for the
    first quarter of every FREF cycle. The mean over whole cycles is 2 mA, drawn from
    the source, so the ngspice current is negative."""
    times, fref, current = [], [], []
    t, k = 0.0, 0
    edge = 20e-12
    while t <= stop:
        cycle = t % PERIOD
        fref.append(VDD * min(cycle / edge, 1.0) if cycle < PERIOD / 2
                    else VDD * max(1 - (cycle - PERIOD / 2) / edge, 0.0))
        current.append(-1e-3 - (4e-3 if cycle < PERIOD / 4 else 0.0))
        times.append(t)
        k += 1
        t += step * (1.0 + 0.4 * math.sin(k))
    return times, fref, current


# SUPPLY AVERAGE

def test_constant_current():
    times = [0.0, 1e-9, 3e-9, 8e-9]
    value = power.supply_power_mw(times, [-1e-3] * 4, VDD, 0.5e-9, 7.5e-9)
    assert abs(value - 0.7) < 1e-9, value


def test_whole_cycles_known_answer():
    times, fref, current = supply_wave(14e-9)
    rises = phase.rising_edges(times, fref, VDD / 2)
    start, stop = power.cycle_window(rises, 1e-9, 2)
    assert abs(stop - start - 2 * PERIOD) < 1e-12, (start, stop)
    value = power.supply_power_mw(times, current, VDD, start, stop)
    # 2 mA at 0.7 V
    assert abs(value - 1.4) < 0.01, value


def test_half_cycle_window_differs():
    times, fref, current = supply_wave(14e-9)
    rises = phase.rising_edges(times, fref, VDD / 2)
    start, _ = power.cycle_window(rises, 1e-9, 2)
    value = power.supply_power_mw(times, current, VDD, start, start + 1.5 * PERIOD)
    # two pulses over one and a half cycles: 1 mA + 4 mA * 2 ns / 6 ns
    assert abs(value - 0.7 * (1 + 4 / 3)) < 0.01, value


def test_window_starts_at_first_rise_after():
    rises = [0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9, 16.5e-9]
    assert power.cycle_window(rises, 1e-9, 2) == (4.5e-9, 12.5e-9)
    assert power.cycle_window(rises, 0.5e-9, 3) == (0.5e-9, 12.5e-9)
    assert raises(power.cycle_window, rises, 9e-9, 3)
    assert raises(power.cycle_window, rises, 0.0, 0)


def test_source_that_absorbs_fails():
    times = [0.0, 1e-9, 2e-9]
    assert raises(power.supply_power_mw, times, [1e-3] * 3, VDD, 0.0, 2e-9)


def test_window_outside_wave_fails():
    times = [0.0, 1e-9, 2e-9]
    assert raises(power.cycle_average, times, [1.0] * 3, 0.5e-9, 3e-9)
    assert raises(power.cycle_average, times, [1.0] * 3, 1e-9, 1e-9)
    assert raises(power.cycle_average, times, [1.0] * 2, 0.0, 1e-9)
    assert raises(power.cycle_average, [0.0, 1e-9, 1e-9], [1.0] * 3, 0.0, 1e-9)
    assert raises(power.cycle_average, times, [1.0, float("nan"), 1.0], 0.0, 2e-9)


def test_partial_samples_at_window_ends():
    # a ramp from 0 to 1 over 1 s averages 0.375 over its first three quarters
    assert abs(power.cycle_average([0.0, 1.0], [0.0, 1.0], 0.0, 0.75) - 0.375) < 1e-12
    assert abs(power.cycle_average([0.0, 1.0], [0.0, 1.0], 0.25, 1.0) - 0.625) < 1e-12


# FIGURE OF MERIT

def test_fom_hand_value():
    # 1.8 ps at 9 mW: 20 log10(1.8e-12) + 10 log10(9) = -225.35 dB
    value = power.fom_db(1.8e-12, 9.0)
    assert abs(value - (-225.35)) < 0.01, value


def test_fom_follows_jitter_and_power():
    assert abs(power.fom_db(3.6e-12, 9.0) - power.fom_db(1.8e-12, 9.0) - 6.02) < 0.01
    assert abs(power.fom_db(1.8e-12, 18.0) - power.fom_db(1.8e-12, 9.0) - 3.01) < 0.01


def test_fom_refuses_nonsense():
    assert raises(power.fom_db, 0.0, 9.0)
    assert raises(power.fom_db, 1.8e-12, -9.0)
    assert raises(power.fom_db, float("nan"), 9.0)


# REPORT PARSER

def test_report_power_known_total():
    groups = power.parse_report_power((CASES / "report_power.txt").read_text())
    assert abs(groups["total"]["total"] - 5.847131e-4) < 1e-10
    assert abs(groups["sequential"]["internal"] - 3.29e-4) < 1e-10
    assert abs(groups["clock"]["switching"] - 1e-7) < 1e-13


def test_report_power_broken_fails():
    for name in ("report_power_garbled.txt", "report_power_no_total.txt",
                 "report_power_bad_sum.txt"):
        assert raises(power.parse_report_power, (CASES / name).read_text()), name
    assert raises(power.parse_report_power, "")
    assert raises(lambda: power.parse_report_power((CASES / "missing_report.txt").read_text()))


def test_annotation_line():
    text = "x\nactivity rows 10, ports 3, nets 5, not found 2\n"
    assert power.parse_annotation(text) == dict(rows=10, ports=3, nets=5, missed=2)
    assert raises(power.parse_annotation, "activity rows 10, ports 3, nets 5, not found 1\n")
    assert raises(power.parse_annotation, "nothing here\n")


# VCD ACTIVITY

def test_vcd_known_activity():
    activity, span = power.vcd_activity(CASES / "activity_vcd.txt", ["bench", "dut"])
    assert abs(span - 8e-9) < 1e-18, span
    expected = {
        "clk": (8, 0.5),
        "pulse": (4, 0.25),
        "count[0]": (4, 0.5),
        "count[1]": (2, 0.5),
        "count[2]": (1, 0.125),
        "core.quiet": (0, 1.0),
    }
    assert set(activity) == set(expected), sorted(activity)
    for name, (transitions, duty) in expected.items():
        density, measured_duty = activity[name]
        assert abs(density - transitions / 8e-9) < 1, (name, density)
        assert abs(measured_duty - duty) < 1e-9, (name, measured_duty)


def test_vcd_scope_filters():
    activity, _ = power.vcd_activity(CASES / "activity_vcd.txt", ["bench", "dut", "core"])
    assert set(activity) == {"quiet"}
    assert raises(power.vcd_activity, CASES / "activity_vcd.txt", ["bench", "other"])


def test_vcd_broken_fails():
    assert raises(power.vcd_activity, CASES / "activity_unknown_vcd.txt", ["bench", "dut"])
    assert raises(power.vcd_activity, CASES / "activity_header_only_vcd.txt", ["bench", "dut"])
    assert raises(power.vcd_activity, CASES / "missing.vcd", ["bench", "dut"])


def test_typical_libraries():
    folder = power.ROOT / "tests" / "cases" / "power"
    listing = f"{folder / 'report_power.txt'}\n"
    assert raises(power.tt_libraries, listing)
    assert raises(power.tt_libraries, "")
    assert raises(power.tt_libraries, "/nowhere/asap7sc7p5t_SEQ_RVT_TT_nldm.lib\n")
    kit = sorted((Path(power.os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
                  / "lib" / "NLDM").glob("asap7sc7p5t_*_RVT_*_nldm_*.lib*"))
    typical = [path for path in kit if "_TT_" in path.name]
    slow = [path for path in kit if "_SS_" in path.name]
    assert typical and slow, "no ASAP7 Liberty files here"
    assert power.tt_libraries(f"{typical[0]}\n\n") == [typical[0]]
    assert raises(power.tt_libraries, f"{typical[0]}\n{slow[0]}\n")


# GATE-LEVEL SHADOW

NETLIST = """module notoru_ctrl (rst_n, fref, q, read_data);
  input rst_n;
  input fref;
  output q;
  output [1:0] read_data;
  wire _01_;
  INVx1_ASAP7_75t_R _02_ (.A(fref), .Y(_01_));
  DFFASRHQNx1_ASAP7_75t_R _03_ (.CLK(fref), .D(_01_), .QN(q), .RESETN(rst_n), .SETN(1'b1));
  TAPCELL_ASAP7_75t_R TAP_1 ();
endmodule
"""


def test_netlist_ports():
    assert power.netlist_ports(NETLIST) == (["rst_n", "fref"], ["q", "read_data"])
    assert raises(power.netlist_ports, "module notoru_ctrl (a);\nendmodule\n")


def test_gate_sources():
    import tempfile
    work = Path(tempfile.mkdtemp())
    sources = power.gate_sources(NETLIST, work)
    renamed = (work / "notoru_ctrl_gate.v").read_text()
    assert "module notoru_ctrl_gate (" in renamed and "module notoru_ctrl (" not in renamed
    flops = (work / "flops.v").read_text()
    assert "module DFFASRHQNx1_ASAP7_75t_R" in flops and "module INVx1" not in flops
    assert all(path.exists() for path in sources)
    assert raises(power.gate_sources, NETLIST.replace("DFFASRHQNx1", "DFFLQNx1"), work)
    assert raises(power.gate_sources, NETLIST.replace("_ASAP7_75t_R _02_", "_ASAP7_75t_L _02_"),
                  work)
    assert raises(power.gate_sources, NETLIST.replace("module notoru_ctrl", "module other"), work)


def test_shadow_compares_every_output():
    text = power.shadow_top(["rst_n", "fref"], ["q", "read_data"], 512)
    assert ".rst_n(bench.rst_n)" in text and ".q(gate_q)" in text
    assert "gate_q !== bench.q" in text and "gate_read_data !== bench.read_data" in text
    assert "repeat (512)" in text


# DECK

def test_split_supplies():
    top = (HERE.parent / "spice" / "notoru_top.sp").read_text()
    lines = power.split_instances(top)
    assert len(lines) == 7
    for line in lines:
        words = line.split()
        assert words[1:3] == [f"vdd_{words[-1]}", "0"], line
    assert raises(power.split_instances, top.replace("Xmondiv vdd", "Xmondiv vss"))
    assert raises(power.split_instances, top.replace("Xmondiv vdd vss", "Xmondiv vdd 0"))
    assert raises(power.split_instances, top.replace("Xmondiv", "*Xmondiv"))


def test_codes_from_table():
    table = blockfit.read_table(HERE.parent / "tb" / "tables" / "tt.txt")
    codes = power.codes_from_table(table, 6.0e9)
    period = blockfit.code_period(table, codes["coarse"], codes["medium"], codes["fine"])
    fine_step = abs(blockfit.code_period(table, codes["coarse"], codes["medium"], codes["fine"] + 1)
                    - period)
    assert abs(period - 1e12 / 6.0e9) <= fine_step, (codes, period)
    assert raises(power.codes_from_table, table, 60e9)


if __name__ == "__main__":
    testrun.run_tests(globals())
