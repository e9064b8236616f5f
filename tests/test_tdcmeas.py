import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdcmeas  # noqa: E402


def fails(call, *args):
    try:
        call(*args)
    except tdcmeas.MeasureError:
        return True
    return False


def ramp(times, start, width, rising, vdd=0.7):
    """A linear edge from start lasting width."""
    out = []
    for t in times:
        frac = min(1.0, max(0.0, (t - start) / width))
        out.append(vdd * (frac if rising else 1 - frac))
    return out


TIMES = [k * 1e-12 for k in range(400)]

# CROSSINGS
found = tdcmeas.crossings(TIMES, ramp(TIMES, 100e-12, 20e-12, True), 0.35)
assert len(found) == 1 and abs(found[0][0] - 110e-12) < 1e-15 and found[0][1] == 1
found = tdcmeas.crossings(TIMES, ramp(TIMES, 100e-12, 20e-12, False), 0.35)
assert found[0][1] == -1
assert fails(tdcmeas.crossings, TIMES, [0.0], 0.35)

# EDGE TABLE AND STEP
# ckv rises at 50 ps; tap i crosses 20 + 8 i ps later, even taps opposite to ckv
ckv = ramp(TIMES, 40e-12, 20e-12, True)
taps = [ramp(TIMES, 60e-12 + 8e-12 * i, 20e-12, i % 2 == 1) for i in range(5)]
rows = tdcmeas.edge_table(TIMES, ckv, taps, 0.35)
stats = tdcmeas.step_stats(rows)
assert abs(stats["step"] - 8e-12) < 1e-15, stats
assert abs(stats["chain"] - 32e-12) < 1e-15
assert abs(stats["head"] - 20e-12) < 1e-15
swapped = [taps[1], taps[0]] + taps[2:]
assert fails(tdcmeas.edge_table, TIMES, ckv, swapped, 0.35)
assert fails(tdcmeas.edge_table, TIMES, ckv, [[0.7] * len(TIMES)] * 5, 0.35)

# SAMPLING WINDOW
# taps cross at 70 + 8 i ps; between 78 and 86 ps only taps 0 and 1 have crossed
bits = [1, 0, 0, 1, 0]
first, last, wrong = tdcmeas.sample_window(TIMES, taps, bits, 0.35, 60e-12, 110e-12, 0.5e-12)
assert wrong == 0 and abs(first - 78e-12) < 0.6e-12 and abs(last - 86e-12) < 0.6e-12, (first, last)
inverted = [1 - b for b in bits]
assert tdcmeas.sample_window(TIMES, taps, inverted, 0.35, 60e-12, 110e-12, 0.5e-12)[2] > 0
assert fails(tdcmeas.sample_window, TIMES, taps, bits[:3], 0.35, 60e-12, 110e-12, 0.5e-12)
# tap 1 not yet passed (before 78 ps) and tap 2 passed (after 86 ps): 8 ps apart
tied = [1, 1, 1, 1, 0]
assert tdcmeas.sample_window(TIMES, taps, tied, 0.35, 60e-12, 110e-12, 0.5e-12)[2] == 1
assert tdcmeas.sample_window(TIMES, taps, tied, 0.35, 60e-12, 110e-12, 0.5e-12, 3e-12)[2] == 1
first, last, wrong = tdcmeas.sample_window(TIMES, taps, tied, 0.35, 60e-12, 110e-12, 0.5e-12, 5e-12)
assert wrong == 0 and abs(first - 81e-12) < 0.6e-12 and abs(last - 83e-12) < 0.6e-12, (first, last)
assert fails(tdcmeas.sample_window, TIMES, taps, bits, 0.35, 60e-12, 110e-12, 0.5e-12, -1e-12)
assert fails(tdcmeas.logic_bits, [0.7, 0.33], 0.35)

# HOLD
# high, low, high dipping through mid-rail at 200 ps, high sagging to 0.5 V, low rising to 0.6 V
def dip(times, base, floor, at):
    return [base + (floor - base) * max(0.0, 1 - abs(t - at) / 20e-12) for t in times]


outs = [[0.7] * len(TIMES), [0.0] * len(TIMES), dip(TIMES, 0.7, 0.2, 200e-12),
        dip(TIMES, 0.7, 0.5, 250e-12), dip(TIMES, 0.0, 0.6, 300e-12)]
bits, margins = tdcmeas.hold_check(TIMES, outs, 50e-12, 350e-12, 0.35)
assert bits == [1, 0, 1, 1, 0], bits
assert [round(m, 9) for m in margins] == [0.35, 0.35, -0.15, 0.15, -0.25], margins
bits, margins = tdcmeas.hold_check(TIMES, outs, 50e-12, 150e-12, 0.35)
assert [round(m, 9) for m in margins] == [0.35, 0.35, 0.35, 0.35, 0.35], margins
assert fails(tdcmeas.hold_check, TIMES, outs, 50e-12, 500e-12, 0.35)
assert fails(tdcmeas.hold_check, TIMES, outs, 200e-12, 100e-12, 0.35)
assert fails(tdcmeas.hold_check, TIMES, [outs[0][:-3]], 50e-12, 350e-12, 0.35)
assert fails(tdcmeas.hold_check, TIMES, [], 50e-12, 350e-12, 0.35)

# SAMPLING BRACKET
# the bits of the window above, held by the outputs, after an fref rise at 50 ps
held = [[0.7 * b] * len(TIMES) for b in [1, 0, 0, 1, 0]]
bracket, wrong, margin = tdcmeas.sampling_bracket(TIMES, taps, held, 50e-12, (150e-12, 300e-12),
                                                  0.35, (10e-12, 60e-12, 0.5e-12), 0.0)
assert wrong == 0 and [round(m, 9) for m in margin] == [0.35] * 5, margin
assert abs(bracket[0] - 27.75e-12) < 0.6e-12 and abs(bracket[1] - 36.25e-12) < 0.6e-12, bracket
later, _, _ = tdcmeas.sampling_bracket(TIMES, taps, held, 60e-12, (150e-12, 300e-12),
                                       0.35, (20e-12, 60e-12, 0.5e-12), 0.0)
assert abs(later[0] - 17.75e-12) < 0.6e-12 and abs(later[1] - 26.25e-12) < 0.6e-12, later
flipped = [[0.7 - wave[0]] * len(TIMES) for wave in held]
assert tdcmeas.sampling_bracket(TIMES, taps, flipped, 50e-12, (150e-12, 300e-12),
                                0.35, (10e-12, 60e-12, 0.5e-12), 0.0)[1] > 0
sagging = held[:4] + [dip(TIMES, 0.0, 0.6, 200e-12)]
assert tdcmeas.sampling_bracket(TIMES, taps, sagging, 50e-12, (150e-12, 300e-12),
                                0.35, (10e-12, 60e-12, 0.5e-12), 0.0)[2][4] < 0
assert fails(tdcmeas.sampling_bracket, TIMES, taps, held[:3], 50e-12, (150e-12, 300e-12),
             0.35, (10e-12, 60e-12, 0.5e-12), 0.0)
assert fails(tdcmeas.sampling_bracket, TIMES, taps, held, 50e-12, (150e-12, 500e-12),
             0.35, (10e-12, 60e-12, 0.5e-12), 0.0)

# VALUE AND PULSE CLOSE
edge = ramp(TIMES, 100e-12, 20e-12, True)
assert abs(tdcmeas.value_at(TIMES, edge, 105.5e-12) - 0.7 * 5.5 / 20) < 1e-12
assert abs(tdcmeas.value_at(TIMES, edge, 130e-12) - 0.7) < 1e-12
assert fails(tdcmeas.value_at, TIMES, edge, 500e-12)
assert fails(tdcmeas.value_at, TIMES, edge[:-1], 105e-12)
# pulses open at 50 and 250 ps and close with a 20 ps fall from 80 and 280 ps
def pulse_at(t, start):
    if t < start:
        return 0.0
    return 0.7 * min(1.0, max(0.0, 1 - (t - start - 30e-12) / 20e-12))


pulse = [pulse_at(t, 50e-12 if t < 200e-12 else 250e-12) for t in TIMES]
closes = tdcmeas.pulse_closes(TIMES, [45e-12, 245e-12], pulse, 0.35)
assert all(abs(a - b) < 1e-15 for a, b in zip(closes, [90e-12, 290e-12])), closes
closes = tdcmeas.pulse_closes(TIMES, [45e-12, 245e-12], pulse, 0.07)
assert all(abs(a - b) < 1e-15 for a, b in zip(closes, [98e-12, 298e-12])), closes
assert fails(tdcmeas.pulse_closes, TIMES, [45e-12, 245e-12, 330e-12], pulse, 0.35)
assert fails(tdcmeas.pulse_closes, TIMES, [45e-12, 245e-12], [0.0] * len(TIMES), 0.35)

# FLIP FROM EARLY READS
offsets_ps = [-4e-12, -2e-12, 0.0, 2e-12, 4e-12]
flip = tdcmeas.flip_bracketed(offsets_ps, [0.0, 0.1, 0.3, 0.5, 0.7], [0.0, 0.0, 0.0, 0.7, 0.7], 0.35)
assert abs(flip[0] - 0.5e-12) < 1e-18 and not flip[1], flip
flip = tdcmeas.flip_bracketed(offsets_ps, [0.7, 0.6, 0.4, 0.2, 0.0], [0.7, 0.7, 0.7, 0.0, 0.0], 0.35)
assert abs(flip[0] - 0.5e-12) < 1e-18 and not flip[1], flip
# a latch whose balance lies well below level: taken at the settled change
flip = tdcmeas.flip_bracketed(offsets_ps, [0.0, 0.0, 0.2, 0.5, 0.7], [0.0, 0.7, 0.7, 0.7, 0.7], 0.35)
assert abs(flip[0] - -3e-12) < 1e-18 and flip[1], flip
flip = tdcmeas.flip_bracketed(offsets_ps, [0.0] * 5, [0.0, 0.0, 0.0, 0.7, 0.7], 0.35)
assert abs(flip[0] - 1e-12) < 1e-18 and flip[1], flip
assert fails(tdcmeas.flip_bracketed, offsets_ps, [0.0, 0.1, 0.3, 0.5, 0.7],
             [0.0, 0.0, 0.7, 0.0, 0.7], 0.35)
assert fails(tdcmeas.flip_bracketed, offsets_ps, [0.0, 0.1, 0.3, 0.5, 0.7], [0.0, 0.7], 0.35)
assert fails(tdcmeas.flip_bracketed, offsets_ps, [0.0, 0.1, 0.3, 0.5, 0.7], [0.0] * 5, 0.35)
# early reads hovering at level over two points: the crossing next to the settled change
flip = tdcmeas.flip_bracketed(offsets_ps, [0.7, 0.34, 0.37, 0.07, 0.0], [0.7, 0.7, 0.7, 0.0, 0.0], 0.35)
assert abs(flip[0] - (0.0 + 0.02 / 0.3 * 2e-12)) < 1e-18, flip
flip = tdcmeas.flip_bracketed(offsets_ps, [0.0, 0.33, 0.36, 0.34, 0.7], [0.0, 0.0, 0.0, 0.0, 0.7], 0.35)
assert abs(flip[0] - (2e-12 + 0.01 / 0.36 * 2e-12)) < 1e-18, flip
# the nearest early crossing lies one point past the settled change: held to the bracket
flip = tdcmeas.flip_bracketed(offsets_ps, [0.0, 0.33, 0.36, 0.34, 0.7], [0.0, 0.7, 0.7, 0.7, 0.7], 0.35)
assert abs(flip[0] - -2e-12) < 1e-18 and not flip[1], flip
flip = tdcmeas.flip_bracketed(offsets_ps, [0.7, 0.7, 0.4, 0.3, 0.0], [0.7, 0.7, 0.7, 0.7, 0.0], 0.35)
assert abs(flip[0] - 2e-12) < 1e-18 and not flip[1], flip
assert fails(tdcmeas.flip_bracketed, offsets_ps, [0.0, 0.1], [0.0, 0.0, 0.0, 0.7, 0.7], 0.35)

# FLIP POINT
offsets = [-4e-12, -2e-12, 0.0, 2e-12, 4e-12]
assert abs(tdcmeas.flip_point(offsets, [0.0, 0.0, 0.0, 0.7, 0.7], 0.35) - 1e-12) < 1e-18
assert abs(tdcmeas.flip_point(offsets, [0.7, 0.7, 0.7, 0.0, 0.0], 0.35) - 1e-12) < 1e-18
assert abs(tdcmeas.flip_point(offsets, [0.0, 0.0, 0.0, 0.525, 0.7], 0.35) - (2e-12 * 2 / 3)) < 1e-18
assert fails(tdcmeas.flip_point, offsets, [0.0] * 5, 0.35)
assert fails(tdcmeas.flip_point, offsets, [0.0, 0.7, 0.0, 0.7, 0.7], 0.35)
assert fails(tdcmeas.flip_point, offsets[::-1], [0.0, 0.0, 0.0, 0.7, 0.7], 0.35)

# DNL
values = tdcmeas.dnl([0.0, 10.0, 15.0, 30.0])
assert [round(v, 6) for v in values] == [0.0, -0.5, 0.5]
assert tdcmeas.worst([0.1, -0.4, 0.3]) == 0.4
assert tdcmeas.worst([-0.1, 0.4, -0.3]) == 0.4
assert abs(tdcmeas.worst(tdcmeas.dnl([0.0, 4.0, 12.0, 16.0, 24.0])) - 1 / 3) < 1e-12
assert fails(tdcmeas.dnl, [0.0, 1.0])
assert fails(tdcmeas.dnl, [0.0, float("nan"), 2.0])
assert fails(tdcmeas.dnl, [3.0, 2.0, 1.0])
assert fails(tdcmeas.worst, [])

# DEVICE COUNT
library = """.subckt inv vdd vss a y
N1 y a vss vss nmos_lvt l=20n nfin=1 $ pull-down
N2 y a vdd vdd pmos_lvt l=20n nfin=1
C1 y vss 1f
.ends inv
.subckt pair vdd vss a y
X1 vdd vss a m inv
X2 vdd vss m y
+ inv
.ends pair
"""
top = """title
X1 vdd vss in out pair
N9 out in vss vss nmos_lvt l=20n nfin=1
.control
nothing here
.endc
"""
assert tdcmeas.count_devices(library, top) == 5
assert fails(tdcmeas.count_devices, library, "t\nX1 vdd vss a b missing\n")
assert fails(tdcmeas.count_devices, ".subckt open a\nN1 a a a a nmos_lvt\n", "t\n")

# MISMATCH OFFSETS
import math  # noqa: E402
import statistics  # noqa: E402
import tdc_mismatch  # noqa: E402

TAP = [["Na", "y", "a", "vss", "vss", "nmos_lvt", "l=20n", "nfin=1"],
       ["Nb", "y", "a", "vdd", "vdd", "pmos_lvt", "l=20n", "nfin=4"]]
PULSE = [["Nc", "p", "u", "vss", "vss", "nmos_lvt", "l=80n", "nfin=4"]]
assert all(v == 0.0 for v in tdc_mismatch.offsets(TAP, 0, PULSE).values())
draws = [tdc_mismatch.offsets(TAP, seed, PULSE) for seed in range(1, 201)]
one_fin = statistics.pstdev([d[(i, "na")] for d in draws for i in range(0, 48, 6)])
four_fin = statistics.pstdev([d[(i, "nb")] for d in draws for i in range(0, 48, 6)])
pulse = statistics.pstdev([d[("pulse", "nc")] for d in draws])
assert abs(one_fin - 0.020) < 0.002, one_fin
assert abs(four_fin - 0.010) < 0.001, four_fin
assert abs(pulse - 0.005) < 0.0008, pulse

# Taps keep the draws they had without the pulse generator
alone = tdc_mismatch.offsets(TAP, 11)
assert all(alone[key] == draws[10][key] for key in alone)

# The netlist's pulse generator: p and pb drivers in, chain nets out, all offset
cells = tdc_mismatch.parse_subckts((Path(__file__).resolve().parent.parent / "spice" / "tdc.sp").read_text())
_, devices = tdc_mismatch.tap_devices(cells)
pulse_devices = tdc_mismatch.pulse_devices(cells)
assert {"p", "pb"} <= {words[1].lower() for words in pulse_devices}
chain = {"ckv", "ckvb", "d_in", "d_end"} | {f"d{i}" for i in range(48)}
assert not any(node.lower() in chain for words in pulse_devices for node in words[1:5])
table = tdc_mismatch.offsets(devices, 11, pulse_devices)
for cell in (tdc_mismatch.sweep_cell(cells, table), tdc_mismatch.chain_cell(cells, table)):
    lines = {line.split()[0].lower(): line for line in cell.split("\n") if line[:1] in "Nn"}
    for words in pulse_devices:
        value = float(lines[words[0].lower()].split("delvtrand=")[1])
        assert math.isclose(value, table[("pulse", words[0].lower())], abs_tol=1e-5)
assert fails(tdc_mismatch.sweep_cell, cells, tdc_mismatch.offsets(devices, 11))
assert fails(tdc_mismatch.chain_cell, cells, tdc_mismatch.offsets(devices, 11))

print("test_tdcmeas: ok")
