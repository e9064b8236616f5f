#!/usr/bin/env python3
import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modelmeas  # noqa: E402


def raises(function, *args, **kwargs):
    try:
        function(*args, **kwargs)
    except modelmeas.MeasureError:
        return True
    return False


TONES_MHZ = [0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 7.0, 10.0, 30.0]


def first_order(corner_mhz):
    return [(f, 1 / (1 + 1j * f / corner_mhz)) for f in TONES_MHZ]


def second_order(natural_mhz, damping):
    def h(f):
        s = 2j * math.pi * f
        wn = 2 * math.pi * natural_mhz
        return (2 * damping * wn * s + wn * wn) / (s * s + 2 * damping * wn * s + wn * wn)
    return h


def dense(h):
    """Bandwidth and peaking of h by brute force on a fine grid."""
    grid = [0.1 * 1.0005 ** i for i in range(20000) if 0.1 * 1.0005 ** i < 100]
    decibels = [20 * math.log10(abs(h(f))) for f in grid]
    return next(f for f, d in zip(grid, decibels) if d < -3), max(decibels)


# BANDWIDTH AND PEAKING
bandwidth, peaking = modelmeas.bandwidth_and_peaking(first_order(4.0))
assert abs(bandwidth / 4.0 - 1) < 0.03, bandwidth
assert abs(peaking) < 0.05, peaking
wide, _ = modelmeas.bandwidth_and_peaking(first_order(2.0))
assert abs(wide / 2.0 - 1) < 0.03, wide

h = second_order(2.5, 0.7)
expected_bandwidth, expected_peaking = dense(h)
bandwidth, peaking = modelmeas.bandwidth_and_peaking([(f, h(f)) for f in TONES_MHZ])
assert abs(bandwidth / expected_bandwidth - 1) < 0.03, (bandwidth, expected_bandwidth)
assert abs(peaking - expected_peaking) < 0.1, (peaking, expected_peaking)
assert expected_peaking > 1.0                     # the case has real peaking

# half the natural frequency halves the bandwidth
h2 = second_order(1.25, 0.7)
half, _ = modelmeas.bandwidth_and_peaking([(f, h2(f)) for f in TONES_MHZ])
assert abs(bandwidth / half - 2) < 0.15, (bandwidth, half)

# a swapped sign, too few tones, disordered tones, a response that never falls
assert raises(modelmeas.bandwidth_and_peaking, [(f, -x) for f, x in first_order(4.0)])
assert raises(modelmeas.bandwidth_and_peaking, first_order(4.0)[:3])
assert raises(modelmeas.bandwidth_and_peaking, list(reversed(first_order(4.0))))
assert raises(modelmeas.bandwidth_and_peaking, [(f, 1.0 + 0j) for f in TONES_MHZ])

# z-domain Small gear: 4.25 MHz and 0.67 dB at the calibrated gain with the three-cycle
# latency, and 4.3 MHz and 0.54 dB with alpha 5/64 and two cycles
grid = [0.1 * 1.01 ** i for i in range(600)]
z = [(f, modelmeas.small_gear_response(f)) for f in grid if f < 60]
bandwidth, peaking = modelmeas.bandwidth_and_peaking(z)
assert abs(bandwidth - 4.25) < 0.1 and abs(peaking - 0.67) < 0.05, (bandwidth, peaking)
z = [(f, modelmeas.small_gear_response(f, alpha=5 / 64, latency=2)) for f in grid if f < 60]
bandwidth, peaking = modelmeas.bandwidth_and_peaking(z)
assert abs(bandwidth - 4.3) < 0.1 and abs(peaking - 0.54) < 0.05, (bandwidth, peaking)


# TRANSFER FROM RECORDS
def records_with(response, fcw=20.0, amplitude=25.0, drift=1e-4):
    """Cycle records of a loop whose DCO phase follows the reference with response(f)."""
    cycles, tones = [], []
    k = 0
    for tone, mhz in enumerate(TONES_MHZ):
        omega = 2 * math.pi * mhz * 1e6 * 4e-9
        gain = response(mhz)
        settle, measure = 256, 3 * max(round(250 / mhz), 128)
        tones.append((tone, mhz, k, settle, measure))
        for n in range(settle + measure):
            offset = amplitude * math.sin(omega * n)
            reference = -amplitude * fcw / 4000.0
            follow = abs(gain) * reference * math.sin(omega * n + cmath.phase(gain))
            cycles.append((k, tone, offset, fcw * k + follow + drift * k + 0.3, 10, 64, 64, 1, 3))
            k += 1
    return cycles, tones


cycles, tones = records_with(second_order(2.5, 0.7))
measured = modelmeas.transfer(cycles, tones, 20.0)
for (mhz, value), expected in zip(measured, [h(f) for f in TONES_MHZ]):
    assert abs(value - expected) < 0.01, (mhz, value, expected)

# the reference offset taken with the wrong sign shows as a swapped sign
flipped = [(c[0], c[1], -c[2]) + c[3:] for c in cycles]
assert raises(modelmeas.bandwidth_and_peaking, modelmeas.transfer(flipped, tones, 20.0))

# a missing cycle, a tone with no modulation
assert raises(modelmeas.transfer, cycles[:400] + cycles[401:], tones, 20.0)
quiet = [(c[0], c[1], 0.0) + c[3:] for c in cycles]
assert raises(modelmeas.transfer, quiet, tones, 20.0)


# SETTLING
def settling_phases(fcw, error_until, error, glitch=None, count=3000):
    phases, value = [], 0.0
    for k in range(count):
        step = fcw * (1 + (error if k <= error_until else 0.0))
        if glitch is not None and k == glitch:
            step += 0.5
        value += step
        phases.append(value)
    return phases


fcw = 20.5
indices = list(range(3000))
phases = settling_phases(fcw, 1000, 1e-3)
# Window 128: the error leaves the limit when at most 6 of its cycles carry 1000 ppm,
# so edge 1122 ends the first settled window; edge k lies at 1000 + 4000 k ps.
settle = modelmeas.settle_time(indices, phases, fcw, 0, 1000.0)
assert abs(settle - 1122 * 0.004) < 1e-6, settle
late = modelmeas.settle_time(indices, phases, fcw, 0, 1000.0 + 2000.0)
assert abs(settle - late - 0.002) < 1e-9            # measured from the given start
slow = modelmeas.settle_time(indices, settling_phases(fcw, 1000, -2e-3), fcw, 0, 1000.0)
assert abs(slow - 1125 * 0.004) < 1e-6, slow         # 3 of 128 cycles at -2000 ppm
glitched = modelmeas.settle_time(indices, settling_phases(fcw, 1000, 1e-3, glitch=2000), fcw, 0, 1000.0)
assert abs(glitched - 2128 * 0.004) < 1e-6, glitched  # a later excursion moves the time

assert raises(modelmeas.settle_time, indices, settling_phases(fcw, 2800, 1e-3), fcw, 0, 1000.0)
assert raises(modelmeas.settle_time, indices[:-1], phases, fcw, 0, 1000.0)
assert raises(modelmeas.settle_time, indices[:10] + indices[11:], phases[:10] + phases[11:], fcw, 0, 1000.0)
assert raises(modelmeas.settle_time, indices[:200], phases[:200], fcw, 0, 1000.0)


# RECORD FILES
good = "M response 2624\nR 6 23000.0\nC 7 -1 0.0 140.5 10 64 64 0 1\nC 8 -1 0.0 161.0 10 64 64 0 1\n" \
       "S locked=1 fine_gain=10\nD 9\n"
parsed = modelmeas.parse_records(good)
assert parsed["R"] == [(6, 23000.0)] and len(parsed["C"]) == 2 and parsed["S"][0]["fine_gain"] == 10
assert raises(modelmeas.parse_records, good.replace("D 9\n", ""))                 # cut short
assert raises(modelmeas.parse_records, good.replace("140.5", "x"))                # garbled
assert raises(modelmeas.parse_records, good.replace("C 8", "C 7"))                # out of order
assert raises(modelmeas.parse_records, good.replace("C 7 -1 0.0 140.5 10 64 64 0 1", "C 7 -1 0.0"))
assert raises(modelmeas.parse_records, good + "Q 1\n")
assert raises(modelmeas.parse_records, good.replace("M response", "X 7\nM response"))

print("test_model: all checks passed")


# PRESET TRAJECTORY
import model  # noqa: E402

fcw = 23 + 93 / 128
period = 4000.0 / fcw
slow = 430.0
preset_at = 113290.0
rises, t = [], 100000.0
while t < 400000.0:
    rises.append(t)
    t += slow if t < preset_at else period
frefs = [(1000.0 + 4000.0 * k, 18, 61, 66) for k in range(25, 100)]
records = {"P": [(105441.0, 63, 64, 64), (preset_at, 18, 61, 66), (125000.0, 18, 61, 57)],
           "V": rises, "F": frefs}
result = model.preset_trajectory(records, (18, 61, 66), fcw, 0.3, 64)
assert abs(result["fref_edges"][0] - 117000e-12) < 1e-15, result["fref_edges"][0]
assert all(abs(e - 0.3) < 1e-9 for e in result["errors"]), result["errors"][:4]
assert result["fine_words"][0] == 66 and len(result["errors"]) == len(result["fine_words"])
assert raises(model.preset_trajectory, records, (18, 61, 67), fcw, 0.3, 64)
assert raises(model.preset_trajectory, dict(records, F=frefs[:20]), (18, 61, 66), fcw, 0.3, 64)
print("test_model: preset checks passed")
