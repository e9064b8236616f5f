import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import gate_wrapper  # noqa: E402
from testrun import run_tests  # noqa: E402

NETLIST = """module notoru_ctrl(ckr, s, locked);
  input ckr;
  input [2:0] s;
  output locked;
  DFFASRHQNx1_ASAP7_75t_R \\loop.sequencer.gear[1]$_DFFE_PN0P_  (
    .CLK(ckr),
    .D(_1_),
    .QN(_2_)
  );
  DFFASRHQNx1_ASAP7_75t_R \\loop.sequencer.gear[0]$_DFF_PN0_  (
    .CLK(ckr),
    .D(_3_),
    .QN(_4_)
  );
  DFFHQx4_ASAP7_75t_R \\regs.loss_of_lock$_DFF_P_  (
    .CLK(ckr),
    .D(_5_),
    .Q(_6_)
  );
  TIEHIx1_ASAP7_75t_R \\loop.sequencer.gear[1]$_DFFE_PN0P__1  (.H(_7_));
endmodule
"""
BENCH = "if (dut.loop.gear == 2'd2) x = 1;\nif (dut.loss_of_lock) y = 1;\nz = dut.locked;\n"


def must_fail(netlist, bench):
    try:
        gate_wrapper.wrap(netlist, [bench])
    except gate_wrapper.WrapError:
        return
    raise AssertionError("wrap accepted bad input")


def test_wrapper():
    text = gate_wrapper.wrap(NETLIST, [BENCH])
    assert "module notoru_ctrl_routed(ckr, s, locked);" in text
    assert "parameter int TAPS = 48" in text
    assert "input wire [2:0] s" in text and "output wire locked" in text
    gear = ("wire [1:0] probe__gear = {~routed.\\loop.sequencer.gear[1]$_DFFE_PN0P_ .QN, "
            "~routed.\\loop.sequencer.gear[0]$_DFF_PN0_ .QN};")
    assert gear in text, text
    assert "wire loss_of_lock = routed.\\regs.loss_of_lock$_DFF_P_ .Q;" in text, text
    assert "notoru_gate_loop loop (.gear(probe__gear));" in text, text
    assert "probe__locked" not in text


def test_missing_or_ambiguous():
    must_fail(NETLIST.replace("gear[0]", "gearx[0]"), BENCH)
    must_fail(NETLIST, BENCH + "w = dut.loop.tv;\n")
    twice = NETLIST.replace("endmodule", "  DFFHQNx1_ASAP7_75t_R \\lock.loss_of_lock$_DFF_P_  (\n"
                                         "    .CLK(ckr),\n    .QN(_7_)\n  );\nendmodule")
    must_fail(twice, BENCH)
    must_fail(NETLIST.replace("module notoru_ctrl(", "module other("), BENCH)


if __name__ == "__main__":
    run_tests(dict(globals()))
