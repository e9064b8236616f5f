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
assert fails(tdcmeas.logic_bits, [0.7, 0.33], 0.35)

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

print("test_tdcmeas: ok")
