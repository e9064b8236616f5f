import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow  # noqa: E402
from testrun import run_tests  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SLOW = (CASES / "timing_slow.rpt").read_text()
FAST = (CASES / "timing_fast.rpt").read_text()


def must_fail(call, *args):
    try:
        call(*args)
    except flow.FlowError:
        return
    raise AssertionError(f"{call.__name__} accepted bad input")


def close(a, b):
    return abs(a - b) < 1e-9


# ONE CORNER

def test_corner_slacks():
    setup, hold = flow.corner_slacks(SLOW)
    assert close(setup, -0.412306) and close(hold, 0.02148), (setup, hold)
    setup, hold = flow.corner_slacks(FAST)
    assert close(setup, 1.38005) and close(hold, -0.003125), (setup, hold)


def test_units():
    in_ns = SLOW.replace(" time 1ps", " time 1ns").replace("-412.306", "-0.412306").replace("21.480", "0.02148")
    setup, hold = flow.corner_slacks(in_ns)
    assert close(setup, -0.412306) and close(hold, 0.02148), (setup, hold)
    must_fail(flow.corner_slacks, SLOW.replace(" time 1ps", " time 1fs"))
    must_fail(flow.corner_slacks, SLOW.replace(" time 1ps\n", ""))


def test_swapped_lines():
    swapped = SLOW.replace("worst slack max", "worst slack TEMP").replace("worst slack min", "worst slack max")
    swapped = swapped.replace("worst slack TEMP", "worst slack min")
    setup, hold = flow.corner_slacks(swapped)
    assert close(setup, 0.02148) and close(hold, -0.412306), (setup, hold)


def test_garbled_corner():
    must_fail(flow.corner_slacks, "")
    must_fail(flow.corner_slacks, SLOW.replace("worst slack min 21.480\n", ""))
    must_fail(flow.corner_slacks, SLOW.replace("worst slack max -412.306\n", ""))
    must_fail(flow.corner_slacks, SLOW.replace("-412.306", "INF", 1))
    must_fail(flow.corner_slacks, SLOW.replace("-412.306", "-41x2.3", 1))
    must_fail(flow.corner_slacks, SLOW + "worst slack max 5.000\n")


# TWO CORNERS

def test_worst_over_corners():
    setup, hold, slacks = flow.worst_slacks({"slow": SLOW, "fast": FAST})
    assert close(setup, -0.412306) and close(hold, -0.003125), (setup, hold)
    assert close(slacks["fast"][0], 1.38005)
    setup, hold, _ = flow.worst_slacks({"fast": FAST, "slow": SLOW})
    assert close(setup, -0.412306) and close(hold, -0.003125), (setup, hold)


def test_worst_in_both_orders():
    early = SLOW.replace("-412.306", "-100.000", 1)
    late = FAST.replace("1380.050", "-250.000", 1)
    setup, _, _ = flow.worst_slacks({"slow": early, "fast": late})
    assert close(setup, -0.25), setup
    setup, _, _ = flow.worst_slacks({"slow": late.replace("corner fast", "corner slow"), "fast": early})
    assert close(setup, -0.25), setup


def test_missing_corner():
    must_fail(flow.worst_slacks, {"slow": SLOW})
    must_fail(flow.worst_slacks, {"slow": SLOW, "fast": FAST, "typical": FAST})
    must_fail(flow.worst_slacks, {"slow": SLOW, "fast": ""})


# ROUTING

def test_route_violations():
    report = (CASES / "route_drc.rpt").read_text()
    log = (CASES / "route.log").read_text()
    assert flow.route_violations(report, log) == 3
    assert flow.route_violations("", log.replace("= 3.", "= 0.")) == 0


def test_route_garbled():
    report = (CASES / "route_drc.rpt").read_text()
    log = (CASES / "route.log").read_text()
    must_fail(flow.route_violations, report, "")
    must_fail(flow.route_violations, "", log)
    must_fail(flow.route_violations, report, log.replace("= 3.", "= 0."))
    must_fail(flow.route_violations, report.split("violation type: Cut")[0], log)


# AREA, CELLS AND THE GATE-LEVEL RUN

def test_area_and_cells():
    assert close(flow.design_area(SLOW), 4120.0)
    must_fail(flow.design_area, SLOW.replace("Design area", "Area"))
    netlist = ("module notoru_ctrl(a, y);\n  INVx1_ASAP7_75t_R _1_ (\n    .A(a),\n    .Y(y)\n  );\n"
               "  DFFASRHQNx1_ASAP7_75t_R \\loop.gear[0]$_DFF_PN0_  (\n    .CLK(c)\n  );\nendmodule\n")
    assert flow.cell_count(netlist) == 2
    must_fail(flow.cell_count, "module notoru_ctrl(a);\nendmodule\n")


# SYNTHESIS

def synth_netlist(cells):
    instances = "".join(f"  INVx1_ASAP7_75t_R _{k}_ (\n    .A(a),\n    .Y(y)\n  );\n" for k in range(cells))
    return f"module notoru_ctrl(a, y);\n{instances}endmodule\n"


def test_synth_figures():
    stat = (CASES / "synth_stat.txt").read_text()
    assert flow.synth_figures(stat, synth_netlist(11)) == (11, 5)
    must_fail(flow.synth_figures, stat, synth_netlist(12))
    must_fail(flow.synth_figures, stat, "")


def test_synth_garbled():
    stat = (CASES / "synth_stat.txt").read_text()
    netlist = synth_netlist(11)
    must_fail(flow.synth_figures, "", netlist)
    must_fail(flow.synth_figures, stat.replace("       11   2.9854 cells\n", ""), netlist)
    must_fail(flow.synth_figures, stat.replace("        3    0.262   AND2x2", "        2    0.262   AND2x2"), netlist)
    must_fail(flow.synth_figures, stat.replace("        3    0.262   AND2x2", "       3x    0.262   AND2x2"), netlist)
    must_fail(flow.synth_figures, stat.replace("=== notoru_ctrl ===", "=== notoru_regs ==="), netlist)
    must_fail(flow.synth_figures, stat + "\n=== notoru_loop ===\n", netlist)
    no_flops = stat.replace("DFFASRHQNx1", "AND4x1").replace("DFFHQNx1", "AND3x1")
    must_fail(flow.synth_figures, no_flops, netlist)
    cut = stat.split("        4    1.517")[0]
    must_fail(flow.synth_figures, cut, netlist)


def test_gate_figures():
    text = "PASS start fcw=23.7266\ngate_unknown_outputs = 0\ngate_start_failures = 1\n"
    assert flow.gate_figures(text) == {"gate_unknown_outputs": 0, "gate_start_failures": 1}
    must_fail(flow.gate_figures, "gate_unknown_outputs = 0\n")
    must_fail(flow.gate_figures, "gate_unknown_outputs = x\ngate_start_failures = 0\n")


if __name__ == "__main__":
    run_tests(dict(globals()))
