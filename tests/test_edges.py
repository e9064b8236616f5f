import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import edges  # noqa: E402
from edges import MeasureError  # noqa: E402

VDD = 0.7


def square(period, count, rise=10e-12, step=1e-12, delay=0.0):
    """Trapezoid clock, low first, with linear edges."""
    times, values = [], []
    t = 0.0
    while t < count * period:
        phase = (t - delay) % period if t >= delay else period - 1e-15
        if phase < rise:
            v = VDD * phase / rise
        elif phase < period / 2:
            v = VDD
        elif phase < period / 2 + rise:
            v = VDD * (1 - (phase - period / 2) / rise)
        else:
            v = 0.0
        times.append(t)
        values.append(v)
        t += step
    return times, values


def near(a, b, tol):
    return abs(a - b) <= tol


def must_fail(call, *args):
    try:
        call(*args)
    except MeasureError:
        return
    raise AssertionError(f"{call.__name__} accepted bad input")


# CROSSINGS AND TRANSITIONS
t, v = square(100e-12, 4, rise=20e-12)
ups = edges.crossings(t, v, VDD / 2)
downs = edges.crossings(t, v, VDD / 2, rising=False)
assert len(ups) == 4 and len(downs) == 4, (ups, downs)
assert near(ups[1], 110e-12, 0.05e-12), ups
assert near(downs[0], 60e-12, 0.05e-12), downs
assert near(edges.period(ups), 100e-12, 0.05e-12)
rise = edges.transition_times(t, v, VDD)
assert all(near(r, 16e-12, 0.05e-12) for r in rise), rise
fall = edges.transition_times(t, v, VDD, rising=False)
assert all(near(f, 16e-12, 0.05e-12) for f in fall), fall
assert edges.last_before(ups, 250e-12) == ups[2]
assert edges.first_after(ups, 250e-12) == ups[3]
must_fail(edges.first_after, ups, 1e-9)
must_fail(edges.last_before, ups, 5e-12)

# DIVISION, BOTH WAYS ROUND
fast_t, fast_v = square(100e-12, 40)
slow_t, slow_v = square(200e-12, 20)
fast_up = edges.crossings(fast_t, fast_v, VDD / 2)
slow_up = edges.crossings(slow_t, slow_v, VDD / 2)
assert edges.division_ratio(fast_up, slow_up) == 2.0
assert edges.division_ratio(slow_up, fast_up) < 0.6
quarter_t, quarter_v = square(400e-12, 10)
assert edges.division_ratio(fast_up, edges.crossings(quarter_t, quarter_v, VDD / 2)) == 4.0
must_fail(edges.division_ratio, fast_up, slow_up[:1])

# RUNT AND FULL EXCURSIONS
times = [i * 1e-12 for i in range(300)]
runt = [0.3 * VDD if 50 <= i < 60 else (VDD if 150 <= i < 250 else 0.0) for i in range(300)]
assert near(edges.first_excursion(times, runt, VDD, 0.0), 0.3, 1e-9)
assert near(edges.first_excursion(times, runt, VDD, 100e-12), 1.0, 1e-9)
must_fail(edges.first_excursion, times, [0.0] * 300, VDD, 0.0)

# SAMPLES AND LEVELS
assert near(edges.sample(t, v, 110e-12), VDD / 2, 1e-9)
assert edges.level_bit(0.1, VDD) == 0 and edges.level_bit(0.6, VDD) == 1
assert edges.level_bit(0.35, VDD) is None
must_fail(edges.sample, t, v, 1.0)

# COUNT CHECK WITHOUT RESET
caught = [3, 20, 37, 59, 70]
good = [(n + 5) % 8 for n in caught]
assert edges.count_errors(caught, good) == 0
one_bad = list(good)
one_bad[2] = (one_bad[2] + 1) % 8
assert edges.count_errors(caught, one_bad) == 1
down = [(5 - n) % 8 for n in caught]
assert edges.count_errors(caught, down) >= 3
unread = list(good)
unread[4] = None
assert edges.count_errors(caught, unread) == 1
shifted = [(n + 6) % 8 for n in caught[1:]] + [(caught[0] + 5) % 8]
assert edges.count_errors(caught, shifted) >= 1
must_fail(edges.count_errors, caught, good[:4])
must_fail(edges.count_errors, caught[:2], good[:2])
must_fail(edges.count_errors, caught, [None] * 5)

# GARBLED WAVEFORMS
must_fail(edges.crossings, [0.0, 1.0], [0.0], VDD / 2)
must_fail(edges.crossings, [0.0, 0.0, 1.0], [0.0, 0.1, 0.7], VDD / 2)
must_fail(edges.crossings, [0.0, 1.0], [0.0, float("nan")], VDD / 2)
must_fail(edges.transition_times, times, [0.2] * 300, VDD)

print("test_edges: ok")
