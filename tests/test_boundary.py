import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdcmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "boundary"
PS = 1e-12
VDD = 0.7
HALF = VDD / 2


def fails(call, *args):
    try:
        call(*args)
    except tdcmeas.MeasureError:
        return True
    return False


def read_sweep(path):
    values = {}
    for line in path.read_text().split("\n"):
        words = line.split("#", 1)[0].split()
        if words:
            values[words[0]] = [float(w) for w in words[1:]]
    return values


# RETIMER CATCH
# rises every 200 ps; ckr rises 25 ps after the fall that follows rise 4
rises = [k * 200 * PS for k in range(10)]
falls = [t + 100 * PS for t in rises]
assert tdcmeas.retimer_catch(rises, falls, 925 * PS) == 4
assert tdcmeas.retimer_catch(rises, falls, 1010 * PS) == 4
assert fails(tdcmeas.retimer_catch, rises, falls, 50 * PS)

# BRACKET
# boundary 17 ps after a rise: a sample before it has not passed its own rise
truth = 17 * PS
samples = []
for n, phase in zip([2, 3, 5, 6, 8], [5, 12, 16, 18, 25]):
    fref = rises[n] + phase * PS
    samples.append((fref, n if fref < rises[n] + truth else n + 1))
low, high = tdcmeas.boundary_bracket(rises, samples)
assert abs(low - 16 * PS) < 1e-18 and abs(high - 18 * PS) < 1e-18, (low, high)
assert tdcmeas.boundary_bracket(rises, samples[::-1]) == (low, high)
contradicting = samples + [(rises[4] + 14 * PS, 5)]
assert fails(tdcmeas.boundary_bracket, rises, contradicting)
assert fails(tdcmeas.boundary_bracket, rises, [])
assert fails(tdcmeas.boundary_bracket, rises[::-1], samples)
assert fails(tdcmeas.boundary_bracket, rises, [(rises[3], 0)])
assert fails(tdcmeas.boundary_bracket, rises, [(rises[3], len(rises))])
assert fails(tdcmeas.boundary_bracket, rises, [(float("nan"), 3)])

# RUNS AND NEXT POINTS
assert tdcmeas.intersect((1.0, 5.0), (3.0, 8.0)) == (3.0, 5.0)
assert tdcmeas.intersect((3.0, 8.0), (1.0, 5.0)) == (3.0, 5.0)
assert fails(tdcmeas.intersect, (1.0, 2.0), (3.0, 4.0))
apart = tdcmeas.bracket_points([(20.0, 24.0), (10.0, 14.0)], 6)
assert apart == [11.0, 12.0, 13.0, 21.0, 22.0, 23.0], apart
assert tdcmeas.bracket_points([(10.0, 14.0), (20.0, 24.0)], 6) == apart
shared = tdcmeas.bracket_points([(12.0, 16.0), (10.0, 14.0)], 5)
assert [round(x, 9) for x in shared] == [11.0, 12.0, 13.0, 14.0, 15.0], shared
touching = tdcmeas.bracket_points([(14.0, 18.0), (10.0, 14.0)], 6)
assert touching == [11.0, 12.0, 13.0, 15.0, 16.0, 17.0], touching
assert fails(tdcmeas.bracket_points, [(10.0, 10.0)], 4)
assert fails(tdcmeas.bracket_points, [(10.0, 12.0), (20.0, 22.0)], 1)

# SUMMARY
found = tdcmeas.boundary_summary((20 * PS, 22 * PS), (24 * PS, 25 * PS), 8 * PS)
assert abs(found["tdc"] - 21 * PS) < 1e-18 and abs(found["retimer"] - 24.5 * PS) < 1e-18
assert abs(found["difference_taps"] - 5 / 8) < 1e-12
assert abs(found["resolution"] - 2 * PS) < 1e-18
swapped = tdcmeas.boundary_summary((24 * PS, 25 * PS), (20 * PS, 22 * PS), 8 * PS)
assert abs(swapped["difference_taps"] + 5 / 8) < 1e-12
assert abs(swapped["resolution"] - 2 * PS) < 1e-18

# Brackets that overlap: the far end on either side wins, whichever it is
wide = tdcmeas.boundary_summary((20 * PS, 28 * PS), (23 * PS, 24 * PS), 8 * PS)
assert abs(wide["difference_taps"] + 5 / 8) < 1e-12
assert abs(wide["resolution"] - 8 * PS) < 1e-18
wide = tdcmeas.boundary_summary((20 * PS, 28 * PS), (24 * PS, 26 * PS), 8 * PS)
assert abs(wide["difference_taps"] - 6 / 8) < 1e-12
assert fails(tdcmeas.boundary_summary, (20 * PS, 22 * PS), (24 * PS, 25 * PS), 0.0)
assert fails(tdcmeas.boundary_summary, (22 * PS, 20 * PS), (24 * PS, 25 * PS), 8 * PS)
assert fails(tdcmeas.boundary_summary, (20 * PS, math.inf), (24 * PS, 25 * PS), 8 * PS)


# WHOLE SWEEP ON IDEAL WAVEFORMS
def ramp_wave(times, crossings, edge):
    """0 to VDD and back, with linear edges centred on the given (time, +1 or -1) crossings."""
    values, level, k = [], 0.0, 0
    for t in times:
        while k < len(crossings) and t >= crossings[k][0] + edge / 2:
            level = VDD if crossings[k][1] > 0 else 0.0
            k += 1
        if k < len(crossings) and t > crossings[k][0] - edge / 2:
            frac = (t - crossings[k][0] + edge / 2) / edge
            values.append(VDD * frac if crossings[k][1] > 0 else VDD * (1 - frac))
        else:
            values.append(level)
    return values


def ideal_sweep(case, boundary):
    """CKV, FREF at each phase after every third CKV rise, and the CKR of a retimer whose
    boundary lies the given time after a CKV rise."""
    period, edge = case["period"][0] * PS, case["edge"][0] * PS
    phases = [p * PS for p in case["phases"]]
    first = 60 * PS
    rises = [first + k * period for k in range(3 * len(phases) + 6)]
    times = [k * 0.25 * PS for k in range(int((rises[-1] + period / 2) / (0.25 * PS)))]
    ckv_edges = [(t, 1) for t in rises] + [(t + period / 2, -1) for t in rises]
    ckv = ramp_wave(times, sorted(ckv_edges), edge)
    frefs = [rises[3 + 3 * k] + phase for k, phase in enumerate(phases)]
    fref_edges = [(t, 1) for t in frefs] + [(t + 1.5 * period, -1) for t in frefs]
    fref = ramp_wave(times, sorted(fref_edges), edge)
    ckr_edges = []
    for when in frefs:
        caught = next(j for j, r in enumerate(rises) if when < r + boundary)
        ckr_rise = rises[caught] + period / 2 + 25 * PS
        ckr_edges += [(ckr_rise, 1), (ckr_rise + period, -1)]
    ckr = ramp_wave(times, ckr_edges, edge)
    return times, ckv, fref, ckr


case = read_sweep(CASES / "sweep.txt")
for key in ("period", "edge", "early_boundary", "late_boundary", "phases"):
    assert key in case and case[key], key
early = case["early_boundary"][0] * PS
late = case["late_boundary"][0] * PS
START = 100 * PS

rises, samples = tdcmeas.retimer_samples(*ideal_sweep(case, late), HALF, START)
assert len(samples) == len(case["phases"])
low, high = tdcmeas.boundary_bracket(rises, samples)
assert abs(low - 26.5 * PS) < 0.01 * PS and abs(high - 28.0 * PS) < 0.01 * PS, (low, high)
rises, samples = tdcmeas.retimer_samples(*ideal_sweep(case, early), HALF, START)
low, high = tdcmeas.boundary_bracket(rises, samples)
assert abs(low - 22.0 * PS) < 0.01 * PS and abs(high - 23.5 * PS) < 0.01 * PS, (low, high)

# a start-up glitch on fref before start is not a sample
times, ckv, fref, ckr = ideal_sweep(case, late)
glitch = [VDD if 5 * PS < t < 30 * PS else v for t, v in zip(times, fref)]
clean = tdcmeas.retimer_samples(times, ckv, fref, ckr, HALF, START)
assert tdcmeas.retimer_samples(times, ckv, glitch, ckr, HALF, START) == clean
assert fails(tdcmeas.retimer_samples, times, ckv, glitch, ckr, HALF, 0.0)

# missing and garbled waveforms
assert fails(tdcmeas.retimer_samples, times, ckv, fref, ckr[:-5], HALF, START)
assert fails(tdcmeas.retimer_samples, times, ckv, [0.0] * len(times), ckr, HALF, START)
assert fails(tdcmeas.retimer_samples, times, ckv, fref, [0.0] * len(times), HALF, START)
assert fails(tdcmeas.retimer_samples, times, ckv, fref, [VDD] * len(times), HALF, START)

print("test_boundary: ok")
