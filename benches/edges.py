"""Edge and count measurements on sampled waveforms for the clocking benches."""

import math
from collections import Counter


class MeasureError(ValueError):
    pass


def check_wave(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform has fewer than two points or unequal columns")
    for value in list(times) + list(values):
        if not math.isfinite(value):
            raise MeasureError("waveform holds a value that is not finite")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("time does not increase")


def crossings(times, values, level, rising=True):
    """Interpolated times where the waveform crosses level in one direction."""
    check_wave(times, values)
    found = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            t0, t1 = times[i - 1], times[i]
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def last_before(edges, when):
    earlier = [t for t in edges if t < when]
    if not earlier:
        raise MeasureError(f"no edge before {when:g} s")
    return earlier[-1]


def first_after(edges, when):
    later = [t for t in edges if t > when]
    if not later:
        raise MeasureError(f"no edge after {when:g} s")
    return later[0]


def transition_times(times, values, vdd, rising=True, low=0.1, high=0.9):
    """Low-to-high (or high-to-low) times of every full transition."""
    first, second = (low, high) if rising else (high, low)
    starts = crossings(times, values, first * vdd, rising)
    ends = crossings(times, values, second * vdd, rising)
    result = []
    for start in starts:
        later = [t for t in ends if t > start]
        if later and not any(start < s < later[0] for s in starts):
            result.append(later[0] - start)
    if not result:
        raise MeasureError("no full transition")
    return result


def first_excursion(times, values, vdd, start, floor=0.05):
    """Peak of the first excursion above floor * vdd after start, as a fraction of vdd.

    The excursion ends where the waveform falls back below the floor or at the end
    of the record, so a runt shows as a small peak.
    """
    check_wave(times, values)
    peak = None
    for t, v in zip(times, values):
        if t < start:
            continue
        if peak is None:
            if v > floor * vdd:
                peak = v
        elif v < floor * vdd:
            break
        else:
            peak = max(peak, v)
    if peak is None:
        raise MeasureError("no excursion after start")
    return peak / vdd


def period(edges):
    """Mean period of a train of like edges."""
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def division_ratio(in_edges, out_edges):
    """Input edges per output edge, counted across the output edges' span."""
    if len(out_edges) < 2:
        raise MeasureError("fewer than two output edges")
    inside = [t for t in in_edges if out_edges[0] <= t < out_edges[-1]]
    return len(inside) / (len(out_edges) - 1)


def level_bit(value, vdd):
    """Logic value of a sampled level, or None for a level between the thresholds."""
    if value < 0.3 * vdd:
        return 0
    if value > 0.7 * vdd:
        return 1
    return None


def sample(times, values, when):
    check_wave(times, values)
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"sample at {when:g} s is outside the record")
    for i in range(1, len(times)):
        if times[i] >= when:
            t0, t1 = times[i - 1], times[i]
            return values[i - 1] + (when - t0) * (values[i] - values[i - 1]) / (t1 - t0)
    return values[-1]


def count_errors(caught_index, sampled, modulo=8):
    """Samples that disagree with the edge count, given that the counter has no reset.

    caught_index holds the running index of the CKV rise each sample should include,
    and sampled the sampled counts (None for an unreadable sample). The counter's
    start value is taken as the most common offset, so one bad sample is one error.
    """
    if len(caught_index) != len(sampled) or len(sampled) < 3:
        raise MeasureError("need at least three samples with their edge indices")
    offsets = [None if s is None else (s - n) % modulo for n, s in zip(caught_index, sampled)]
    valid = [o for o in offsets if o is not None]
    if not valid:
        raise MeasureError("no readable sample")
    base, _ = Counter(valid).most_common(1)[0]
    return sum(1 for o in offsets if o != base)
