import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clocking  # noqa: E402
from edges import MeasureError  # noqa: E402
from testrun import run_tests  # noqa: E402

VDD = 0.7
STEP = 1e-12
EDGE = 4e-12
PERIOD = 200e-12
FIRST_RISE = 100e-12
CASES = Path(__file__).resolve().parent / "cases" / "clocking"


# SYNTHETIC WAVEFORMS

def grid(stop):
    return [i * STEP for i in range(int(round(stop / STEP)) + 1)]


def levels(times, moves, start_high=False, edge=EDGE):
    """A logic waveform that toggles at each time in moves, with linear edges."""
    values, high, k = [], start_high, 0
    moves = sorted(moves)
    for t in times:
        while k < len(moves) and t >= moves[k] + edge:
            high = not high
            k += 1
        if k < len(moves) and t >= moves[k]:
            frac = (t - moves[k]) / edge
            values.append(VDD * (1 - frac if high else frac))
        else:
            values.append(VDD if high else 0.0)
    return values


def ckv_edges(stop):
    rises = [FIRST_RISE + k * PERIOD for k in range(int(stop / PERIOD) + 1) if FIRST_RISE + k * PERIOD < stop]
    return rises, [r + PERIOD / 2 for r in rises]


def counter_waves(fref_rises, high=600e-12, stop=3.0e-9, delay=30e-12, lag=10e-12,
                  bit0=20e-12, stage=25e-12):
    """An ideal retimer and ripple counter.

    CKR rises delay after the CKV fall that follows the first CKV rise after FREF,
    the sample clock trails CKR by lag, bit 0 moves bit0 after every CKV rise and
    each higher bit stage after the rise of the inverted bit below it.
    """
    times = grid(stop)
    rises, falls = ckv_edges(stop)
    waves = {"ckv": levels(times, [t for pair in zip(rises, falls) for t in pair])}

    # Ripple: t_i is the inverted bit i
    count, moves = 0, {"t0": [], "t1": [], "t2": []}
    counts = []
    for r in rises:
        new = (count + 1) % 8
        t = r + bit0
        for bit in range(3):
            if (count ^ new) >> bit & 1:
                moves[f"t{bit}"].append(t)
                t += stage
        counts.append((r, new))
        count = new
    for name in moves:
        waves[name] = levels(times, moves[name], start_high=True)

    # Retimer, sample clock and sampled bits
    ckr_moves, sample_moves, s_moves = [], [], {"s0": [], "s1": [], "s2": []}
    sampled = 0
    for start in fref_rises:
        for edge_time in (start, start + high):
            caught = min(r for r in rises if r > edge_time)
            ckr = caught + PERIOD / 2 + delay
            ckr_moves.append(ckr)
            sample_moves.append(ckr + lag)
            if edge_time == start:
                value = [c for r, c in counts if r <= caught][-1]
                for bit in range(3):
                    if (value ^ sampled) >> bit & 1:
                        s_moves[f"s{bit}"].append(ckr + lag + 15e-12)
                sampled = value
    waves["fref"] = levels(times, [t for s in fref_rises for t in (s, s + high)])
    waves["ckr"] = levels(times, ckr_moves)
    waves["ckrd"] = levels(times, sample_moves)
    for name in s_moves:
        waves[name] = levels(times, s_moves[name])
    return times, waves


def ckr_case(delay, runt=False, stop=1.2e-9):
    """CKV and a CKR that rises delay after the CKV fall at 400 ps."""
    times = grid(stop)
    rises, falls = ckv_edges(stop)
    ckv = levels(times, [t for pair in zip(rises, falls) for t in pair])
    fall = falls[1]
    if runt:
        ckr = [0.6 * VDD if fall + delay <= t < fall + delay + 20e-12 else 0.0 for t in times]
    else:
        ckr = levels(times, [fall + delay])
    return times, ckv, ckr, fall


def must_fail(call, *args):
    try:
        call(*args)
    except (MeasureError, ValueError):
        return
    raise AssertionError(f"{call.__name__} accepted bad input")


def near(a, b, tol=0.2e-12):
    return abs(a - b) <= tol


# CKR EDGE

def test_ckr_delay_from_the_fall():
    for delay in (30e-12, 60e-12):
        times, ckv, ckr, fall = ckr_case(delay)
        edge = clocking.ckr_edge(times, ckv, ckr, VDD, fall - 50e-12, times[-1], PERIOD)
        assert near(edge["delay"], delay), edge
        assert near(edge["fall"], fall + 2e-12), edge
        assert edge["swing"] > 0.99, edge


def test_ckr_delay_past_the_next_rise():
    times, ckv, ckr, fall = ckr_case(130e-12)
    edge = clocking.ckr_edge(times, ckv, ckr, VDD, fall - 50e-12, times[-1], PERIOD)
    assert near(edge["delay"], 130e-12), edge


def test_ckr_runt_reads_as_huge_delay():
    times, ckv, ckr, fall = ckr_case(30e-12, runt=True)
    edge = clocking.ckr_edge(times, ckv, ckr, VDD, fall - 50e-12, times[-1], PERIOD)
    assert edge["swing"] < 0.1, edge
    assert edge["delay"] > 500e-12, edge


def test_ckr_missing_or_garbled():
    times, ckv, ckr, fall = ckr_case(30e-12)
    must_fail(clocking.ckr_edge, times, ckv, [0.0] * len(times), VDD, 0.0, times[-1], PERIOD)
    bad = list(ckr)
    bad[300] = math.nan
    must_fail(clocking.ckr_edge, times, ckv, bad, VDD, 0.0, times[-1], PERIOD)
    must_fail(clocking.ckr_edge, times, ckv[:-5], ckr, VDD, 0.0, times[-1], PERIOD)


# SWEEP POINTS

def test_sweep_point_counts_falls():
    times = grid(1.2e-9)
    rises, falls = ckv_edges(1.2e-9)
    ckv = levels(times, [t for pair in zip(rises, falls) for t in pair])
    # FREF just before the rise at 300 ps is caught by it, just after by the next
    for fref_at, caught, count in ((290e-12, 300e-12, 1), (310e-12, 500e-12, 2)):
        fref = levels(times, [fref_at])
        ckr = levels(times, [caught + PERIOD / 2 + 30e-12])
        point = clocking.sweep_point(times, fref, ckv, ckr, VDD, PERIOD, 100e-12)
        assert point["falls"] == count, point
        assert near(point["from_fall"], 30e-12), point


def test_catch_pairs():
    point = lambda d, f: {"delay": d, "falls": f}
    grid_points = [point(0, 1), point(1, 2), point(2, 2), point(3, 1), point(4, 1)]
    assert [(a["delay"], b["delay"]) for a, b in clocking.catch_pairs(grid_points)] == [(0, 1)]
    later = [point(0, 2), point(1, 2), point(2, 3), point(3, 2)]
    assert [(a["delay"], b["delay"]) for a, b in clocking.catch_pairs(later)] == [(1, 2)]
    assert clocking.catch_pairs([point(0, 1), point(1, 1)]) == []


# COUNTER

def test_ripple_cycles():
    times, waves = counter_waves([450e-12, 1250e-12, 2050e-12])
    cycles = clocking.ripple_cycles(times, waves, VDD, PERIOD, 0.3e-9)
    assert near(max(c["last"] for c in cycles), 70e-12), cycles
    assert near(min(c["first"] for c in cycles), 20e-12), cycles
    assert sum(1 for c in cycles if c["bits"] == 3) >= 2


def test_counter_known_margins():
    times, waves = counter_waves([450e-12, 1250e-12, 2050e-12])
    result = clocking.measure_counter(times, waves, VDD, PERIOD, 0.3e-9)
    assert result["errors"] == 0 and result["cycles"] == 3, result
    assert near(result["from_fall"], 30e-12), result
    # sample 100 + 30 + 10 ps after the caught rise, ripple 70 ps, next bit 0 at 220 ps
    setup, hold = clocking.counter_margins(result, 30e-12, 30e-12)
    assert near(setup, 70e-12, 0.5e-12), setup
    assert near(hold, 80e-12, 0.5e-12), hold
    # a slower and faster swept CKR moves the sample both ways
    setup, hold = clocking.counter_margins(result, 25e-12, 60e-12)
    assert near(setup, 65e-12, 0.5e-12), setup
    assert near(hold, 50e-12, 0.5e-12), hold


def test_counter_late_sample_fails_hold():
    times, waves = counter_waves([450e-12, 1250e-12, 2050e-12], delay=95e-12, lag=30e-12)
    result = clocking.measure_counter(times, waves, VDD, PERIOD, 0.3e-9)
    setup, hold = clocking.counter_margins(result, 95e-12, 95e-12)
    assert hold < 0 < setup, (setup, hold)


def test_counter_needs_three_bit_ripple():
    times, waves = counter_waves([450e-12, 1250e-12, 2050e-12], stop=3.0e-9)
    cut = [t for t in times if t < 0.7e-9]
    short = {name: wave[:len(cut)] for name, wave in waves.items()}
    must_fail(clocking.measure_counter, cut, short, VDD, PERIOD, 0.3e-9)


def test_counter_missing_wave():
    times, waves = counter_waves([450e-12, 1250e-12, 2050e-12])
    waves["ckrd"] = [0.0] * len(times)
    must_fail(clocking.measure_counter, times, waves, VDD, PERIOD, 0.3e-9)
    del waves["t1"]
    try:
        clocking.measure_counter(times, waves, VDD, PERIOD, 0.3e-9)
    except (KeyError, MeasureError):
        return
    raise AssertionError("a missing ripple bit was accepted")


def test_margins_pick_the_worst_in_either_order():
    early = dict(ckr=130e-12, fall=100e-12, rise=0.0, next=200e-12, sample=140e-12)
    late = dict(ckr=170e-12, fall=100e-12, rise=0.0, next=200e-12, sample=180e-12)
    for samples in ([early, late], [late, early]):
        result = dict(samples=samples, settle=70e-12, first=20e-12)
        setup, hold = clocking.counter_margins(result, 30e-12, 30e-12)
        assert near(setup, 70e-12, 1e-15) and near(hold, 40e-12, 1e-15), (setup, hold)
    must_fail(clocking.counter_margins, dict(samples=[], settle=0.0, first=0.0), 0.0, 0.0)


def test_worst():
    assert clocking.worst([3.0, 1.0]) == 3.0 and clocking.worst([1.0, 3.0]) == 3.0
    assert clocking.worst([3.0, 1.0], min) == 1.0 and clocking.worst([1.0, 3.0], min) == 1.0
    must_fail(clocking.worst, [])
    must_fail(clocking.worst, [1.0, math.nan])


# DATA FILES

class Folder:
    dir = CASES


def test_columns_from_files():
    cols = clocking.columns(Folder, "wrdata_good.txt", 3)
    assert len(cols) == 4 and cols[3] == [0.0, 0.3, 0.6], cols
    must_fail(clocking.columns, Folder, "wrdata_short.txt", 3)
    must_fail(clocking.columns, Folder, "wrdata_garbled.txt", 3)
    must_fail(clocking.columns, Folder, "wrdata_good.txt", 4)
    try:
        clocking.columns(Folder, "wrdata_missing.txt", 3)
    except OSError:
        return
    raise AssertionError("a missing data file was accepted")


if __name__ == "__main__":
    run_tests(globals())
