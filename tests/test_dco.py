#!/usr/bin/env python3
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402
import spicerun  # noqa: E402


def raises(function, *args):
    try:
        function(*args)
    except (ValueError, spicerun.SimError):
        return True
    return False


def clock(freq, duty, stop, step, vdd=0.7, rise=8e-12):
    """A trapezoid clock sampled at an uneven step, rising at k / freq."""
    times, values = [], []
    t, k = 0.0, 0
    period = 1 / freq
    while t < stop:
        phase = (t % period)
        if phase < rise:
            v = vdd * phase / rise
        elif phase < duty * period:
            v = vdd
        elif phase < duty * period + rise:
            v = vdd * (1 - (phase - duty * period) / rise)
        else:
            v = 0.0
        times.append(t)
        values.append(v)
        k += 1
        t += step * (1.0 + 0.3 * math.sin(k))
    return times, values


# CROSSINGS AND FREQUENCY
times, values = clock(5.0e9, 0.3, 3e-9, 1.1e-12)
edges = dco.crossings(times, values, 0.35)
assert abs(edges[0] - 4e-12) < 0.1e-12, edges[0]          # rising, not falling
assert abs(edges[1] - 204e-12) < 0.1e-12, edges[1]
f = dco.window_frequency(edges, 0.1e-9, 2.9e-9)
assert abs(f / 5.0e9 - 1) < 1e-4, f

times, values = clock(2.5e9, 0.5, 3e-9, 1.3e-12)
f = dco.window_frequency(dco.crossings(times, values, 0.35), 0, 3e-9)
assert abs(f / 2.5e9 - 1) < 1e-4, f

assert raises(dco.crossings, [0.0, 1.0], [0.0], 0.35)
assert raises(dco.crossings, [], [], 0.35)
assert raises(dco.crossings, [0.0, 2e-12, 1e-12], [0.0, 0.2, 0.7], 0.35)
assert raises(dco.fitted_period, [1e-10, 2e-10], 3)
assert raises(dco.fitted_period, [3e-10, 2e-10, 1e-10], 2)
assert raises(dco.window_frequency, edges, 5e-9, 6e-9)

# POWER
times = [i * 1e-12 for i in range(2001)]
currents = [-1e-3] * len(times)
p = dco.average_power(times, currents, 0.7, 0.2e-9, 1.8e-9)
assert abs(p - 0.7e-3) < 1e-9, p
currents = [-2e-3 if i % 2 else 0.0 for i in range(len(times))]
p = dco.average_power(times, currents, 0.7, 0.2e-9, 1.8e-9)
assert abs(p - 0.7e-3) < 1e-6, p
assert raises(dco.average_power, times, currents, 0.7, 1.0e-9, 3e-9)

# BANDS
# Band k spans 4 steps below its top, so every pair overlaps by 300 % of a step.
tops = {k: 7.0e9 - 0.2e9 * k for k in range(0, 20)}
bottoms = {k: tops[k] - 0.8e9 for k in tops}
overlap, span = dco.band_figures(tops, bottoms)
assert abs(overlap - 300) < 1e-9 and abs(span - 4) < 1e-12, (overlap, span)

# one narrow band at either end of the range must set the worst, either way round
for narrow in (6, 14):
    low = dict(bottoms)
    low[narrow] = tops[narrow] - 0.3e9
    overlap, span = dco.band_figures(tops, low)
    assert abs(overlap - 50) < 1e-9 and abs(span - 1.5) < 1e-12, (narrow, overlap)

# narrow bands wholly above or below the range do not count
low = dict(bottoms)
low[0] = tops[0] - 0.25e9
low[17] = tops[17] - 0.25e9
assert abs(dco.band_figures(tops, low)[0] - 300) < 1e-9

# a band that falls when it should rise is an error, as is no band in range
bad = dict(tops)
bad[10] = tops[11] - 0.1e9
assert raises(dco.band_figures, bad, bottoms)
assert raises(dco.band_figures, {1: 9e9, 2: 8.5e9}, {1: 8e9, 2: 7.5e9})

# RATIO
error, measured = dco.ratio_error(127 * 0.5e6, 127, 15 * 4e6, 15)
assert error < 1e-9 and abs(measured - 0.125) < 1e-12
error, _ = dco.ratio_error(127 * 0.55e6, 127, 15 * 4e6, 15)
assert abs(error - 10) < 1e-9, error
error, _ = dco.ratio_error(127 * 0.5e6, 127, 15 * 8e6, 15)
assert abs(error - 50) < 1e-9, error
error, _ = dco.ratio_error(15 * 4e6, 15, 127 * 0.5e6, 127)
assert error > 500, error
assert raises(dco.ratio_error, -1e6, 127, 60e6, 15)
assert raises(dco.ratio_error, 60e6, 0, 60e6, 15)

# CODE INTERPOLATION
codes = [0, 10, 20]
freqs = [1 / (100e-12 + 10e-12 * c) for c in codes]
assert abs(dco.interpolate_code(codes, freqs, 1 / 150e-12) - 5) < 1e-9
assert abs(dco.interpolate_code(codes, freqs, 1 / 270e-12) - 17) < 1e-9

# BAND WINDOWS
# period 100 ps + 10 ps a code below code 20, and 20 ps a code above it
codes = [0, 10, 20, 30]
freqs = [1 / (100e-12 + 10e-12 * c) for c in codes[:3]] + [1 / 500e-12]
assert abs(dco.period_at(codes, freqs, 5) - 150e-12) < 1e-18
assert abs(dco.period_at(codes, freqs, 25) - 400e-12) < 1e-18
assert abs(dco.period_at(codes, freqs, 34) - 580e-12) < 1e-18    # past the last code
assert abs(dco.period_at(codes, freqs, 20) - 300e-12) < 1e-18
assert raises(dco.period_at, [0], [1e9], 0)
assert raises(dco.period_at, [0, 10], [1e9, -1e9], 5)
assert dco.band_window(100e-12) == dco.BAND_WINDOW
assert abs(dco.band_window(400e-12) - dco.EDGES_PER_WINDOW * 400e-12) < 1e-18
assert dco.band_window(400e-12) > 2 * 400e-12
assert raises(dco.band_window, -1e-12)
assert dco.turns_off((1, 0, 0), (2, 0, 0)) and not dco.turns_off((2, 0, 0), (3, 0, 0))
assert dco.turns_off((3, 127, 64), (3, 0, 64)) and not dco.turns_off((3, 0, 64), (3, 127, 64))
assert dco.turns_off((0, 0, 1), (63, 127, 0)) and not dco.turns_off((0, 0, 0), (5, 5, 5))

# DECK
assert dco.bits(5, 6) == [1, 0, 1, 0, 0, 0]
assert raises(dco.bits, 64, 6)
with tempfile.TemporaryDirectory() as folder:
    ctx = spicerun.Context("dco_test", corner="tt", wire_scale=1, workdir=folder)
    deck, stop, windows = dco.build_deck(ctx, "t", [((1, 0, 0), 0.2e-9, 0.5e-9),
                                                   ((0, 0, 0), 0.2e-9, 0.5e-9)])
    assert abs(stop - (dco.START + 0.2e-9 + 1.4e-9)) < 1e-15, stop
    assert abs(windows[1][0] - (dco.START + 0.2e-9 + 0.9e-9)) < 1e-15
    c0 = [line for line in deck.split("\n") if line.startswith("vc0 ")][0]
    c1 = [line for line in deck.split("\n") if line.startswith("vc1 ")][0]
    # every bank starts on; c0 then stays on for one segment and turns off
    assert c0.count("{vdd}") == 4 and c0.rstrip(")").endswith("{0}"), c0
    assert c1.count("{vdd}") == 2 and c1.rstrip(")").endswith("{0}"), c1
    assert "print tend" in deck and ".model" not in deck.lower()
    assert "rc0 c0_s c0 1000" in deck

print("test_dco: pass")
