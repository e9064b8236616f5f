"""Waveform measurements for the TDC benches."""

import bisect
import math
import re


class MeasureError(ValueError):
    pass


# CROSSINGS

def crossings(times, values, level):
    """Times at which a waveform crosses level, each with +1 (rising) or -1 (falling)."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or ragged")
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1] - level, values[k] - level
        if a < 0 <= b or a >= 0 > b:
            if b == a:
                continue
            frac = a / (a - b)
            found.append((times[k - 1] + frac * (times[k] - times[k - 1]), 1 if b > a else -1))
    return found


def edge_table(times, ckv, taps, level):
    """Crossing times of every tap for each ckv edge that reached the last tap.

    Each tap inverts, so tap i moves opposite to ckv when i is even. The n-th
    crossing of a tap belongs to the n-th crossing of ckv, which holds while the
    chain swallows no pulse, and that is checked by the directions. Crossings
    before the first ckv edge are start-up settling and are dropped.
    """
    source = crossings(times, ckv, level)
    if not source:
        raise MeasureError("ckv never crossed")
    per_tap = [[c for c in crossings(times, wave, level) if c[0] > source[0][0]] for wave in taps]
    complete = min(len(c) for c in per_tap)
    if complete == 0 or not source:
        raise MeasureError("no edge reached the end of the chain")
    rows = []
    for n in range(min(complete, len(source))):
        start, direction = source[n]
        row = []
        for i, tap in enumerate(per_tap):
            when, sense = tap[n]
            expected = -direction if i % 2 == 0 else direction
            if sense != expected or when <= start:
                raise MeasureError(f"tap {i} edge {n} out of order")
            row.append(when)
        rows.append((start, direction, row))
    return rows


def step_stats(rows):
    """Mean tap step, chain span and ckv-to-tap-0 delay over the edges in rows."""
    if not rows:
        raise MeasureError("no edges")
    steps, spans, heads = [], [], []
    for start, _, row in rows:
        if len(row) < 2:
            raise MeasureError("fewer than two taps")
        steps += [b - a for a, b in zip(row, row[1:])]
        spans.append(row[-1] - row[0])
        heads.append(row[0] - start)
    if min(steps) <= 0:
        raise MeasureError("tap times not increasing")
    mean = sum(steps) / len(steps)
    return dict(step=mean, chain=sum(spans) / len(spans), head=sum(heads) / len(heads),
                step_min=min(steps), step_max=max(steps))


# SAMPLING INSTANT

def sample_window(times, taps, bits, level, start, stop, resolution, tolerance=0.0):
    """Instants in [start, stop] at which the chain state explains the captured bits.

    bits[i] is the latch output, the inverse of tap i. A tap whose node crosses
    level within tolerance of an instant may show either bit there, because two
    latches that see their nodes cross at the same time can resolve either way.
    Returns the first and last instant with the fewest mismatching taps, and
    that count.
    """
    if len(bits) != len(taps) or not bits:
        raise MeasureError("bits and taps differ in number")
    if stop <= start or resolution <= 0 or tolerance < 0:
        raise MeasureError("empty search range or negative tolerance")

    def predictions(wave, instant):
        k = max(0, min(len(times) - 2, bisect.bisect_right(times, instant) - 1))
        frac = (instant - times[k]) / (times[k + 1] - times[k])
        value = wave[k] + min(max(frac, 0.0), 1.0) * (wave[k + 1] - wave[k])
        return 1 if value < level else 0

    best, first, last = None, None, None
    count = int(round((stop - start) / resolution)) + 1
    for k in range(count):
        instant = start + k * resolution
        wrong = 0
        for i, wave in enumerate(taps):
            seen = {predictions(wave, instant - tolerance), predictions(wave, instant),
                    predictions(wave, instant + tolerance)}
            wrong += bits[i] not in seen
        if best is None or wrong < best:
            best, first, last = wrong, instant, instant
        elif wrong == best and last is not None and abs(instant - last - resolution) < resolution / 2:
            last = instant
    return first, last, best


def sampling_bracket(times, taps, outs, rise, read, level, search, tolerance):
    """Delay after the fref rise within which the latches sampled, from one rise.

    The bits are read over read, a (start, stop) window after the pulse, and
    search gives the (before, after, resolution) of the instants tried around
    the rise. Returns the delay bracket, the count of taps that no instant
    explains and each output's margin from level over the read window.
    """
    before, after, resolution = search
    bits, margins = hold_check(times, outs, read[0], read[1], level)
    first, last, wrong = sample_window(times, taps, bits, level, rise - before, rise + after,
                                       resolution, tolerance)
    return (first - rise - resolution / 2, last - rise + resolution / 2), wrong, margins


def hold_check(times, outs, start, stop, level):
    """Bits that the outputs hold from start to stop, and each output's margin.

    A bit is the side of level that an output is on at start. Its margin is the
    smallest distance from level on that side over the window, so an output that
    crosses level has a margin at or below zero.
    """
    if not outs:
        raise MeasureError("no outputs")
    if len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("times missing or not increasing")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("hold window outside the record")
    window = [k for k, t in enumerate(times) if start <= t <= stop]
    if len(window) < 2:
        raise MeasureError("fewer than two points in the hold window")
    bits, margins = [], []
    for wave in outs:
        if len(wave) != len(times):
            raise MeasureError("waveforms of unequal length")
        bit = 1 if wave[window[0]] > level else 0
        sign = 1 if bit else -1
        bits.append(bit)
        margins.append(min(sign * (wave[k] - level) for k in window))
    return bits, margins


def logic_bits(values, level):
    """Logic levels of sampled outputs; a value near mid-rail is an error."""
    bits = []
    for v in values:
        if abs(v - level) < 0.3 * level:
            raise MeasureError(f"output at {v:.3f} V is not a logic level")
        bits.append(1 if v > level else 0)
    return bits


# FLIP POINTS AND DNL

def flip_point(offsets, outputs, level):
    """FREF offset at which a flop's output crosses level, from a monotonic sweep.

    The crossing is interpolated between the two sweep points that straddle it.
    A sweep that never crosses, or crosses more than once, is an error.
    """
    if len(offsets) != len(outputs) or len(offsets) < 2:
        raise MeasureError("sweep too short or ragged")
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise MeasureError("sweep offsets not increasing")
    sides = [v > level for v in outputs]
    changes = [k for k in range(1, len(sides)) if sides[k] != sides[k - 1]]
    if len(changes) != 1:
        raise MeasureError(f"output changes side {len(changes)} times in the sweep")
    k = changes[0]
    a, b = outputs[k - 1] - level, outputs[k] - level
    return offsets[k - 1] + a / (a - b) * (offsets[k] - offsets[k - 1])


def value_at(times, wave, when):
    """A waveform's value at when, interpolated between the two points around it."""
    if len(times) != len(wave) or len(times) < 2:
        raise MeasureError("waveform too short or ragged")
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:g} s lies outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        raise MeasureError("times not increasing")
    return wave[low] + (when - times[low]) / span * (wave[high] - wave[low])


def pulse_closes(times, rises, pulse, level):
    """The first fall of the sampling pulse through level after each FREF rise.

    Each fall must come before the next rise, so a pulse that never closes or
    closes late is an error.
    """
    falls = [t for t, d in crossings(times, pulse, level) if d < 0]
    closes = []
    for n, rise in enumerate(rises):
        stop = rises[n + 1] if n + 1 < len(rises) else times[-1]
        after = [t for t in falls if rise < t < stop]
        if not after:
            raise MeasureError(f"the pulse did not close after the fref rise at {rise:g} s")
        closes.append(after[0])
    return closes


def flip_bracketed(offsets, early, late, level):
    """Flip point from outputs read as the latch closes, checked against the settled outputs.

    The settled outputs must change side exactly once, between two sweep points.
    The flip is interpolated on the early reads, which still carry how far each
    latch was from its balance, and must lie within one sweep point of that change.
    A latch that sits near its balance for two sweep points can read a few mV
    either side of level early, so where the early reads cross level more than
    once, the crossing nearest the settled change is taken.

    A latch whose own balance lies well off level (its early reads cross level
    outside that window, or never) is taken at the settled change instead, which
    is good to half a sweep point, and a crossing inside the window but outside
    the two sweep points of the settled change is held to the nearer of them.
    Returns the flip and whether it was taken at the settled change.
    """
    if len(late) != len(offsets) or len(early) != len(offsets):
        raise MeasureError("sweep too short or ragged")
    settled = flip_point(offsets, late, level)
    k = next(k for k in range(1, len(offsets)) if offsets[k] > settled)
    low = offsets[max(k - 2, 0)]
    high = offsets[min(k + 1, len(offsets) - 1)]
    found = []
    for j in range(1, len(offsets)):
        a, b = early[j - 1] - level, early[j] - level
        if (a > 0) != (b > 0):
            found.append(offsets[j - 1] + a / (a - b) * (offsets[j] - offsets[j - 1]))
    flip = min(found, key=lambda f: abs(f - settled), default=None)
    if flip is None or not low <= flip <= high:
        return (offsets[k - 1] + offsets[k]) / 2, True
    # An early crossing next to the bracket is held to it, since the settled change
    # is what the logic sees.
    return min(max(flip, offsets[k - 1]), offsets[k]), False


def dnl(thresholds):
    """DNL in LSB of each step between successive thresholds, LSB the mean step."""
    if len(thresholds) < 3 or any(not math.isfinite(x) for x in thresholds):
        raise MeasureError("need at least three finite thresholds")
    steps = [b - a for a, b in zip(thresholds, thresholds[1:])]
    lsb = sum(steps) / len(steps)
    if lsb <= 0:
        raise MeasureError("thresholds not increasing on average")
    return [s / lsb - 1 for s in steps]


def worst(values):
    """Largest magnitude in values."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(abs(v) for v in values)


# BOUNDARIES

def retimer_catch(rises, falls, ckr_rise):
    """Index of the CKV rise caught by the retimer, from the CKR rise it gave.

    CKR rises a fixed delay after a CKV fall, and that fall follows the caught rise.
    """
    launch = [t for t in falls if t < ckr_rise]
    if not launch:
        raise MeasureError("no CKV fall before the CKR rise")
    caught = [k for k, t in enumerate(rises) if t < launch[-1]]
    if not caught:
        raise MeasureError("no CKV rise before the launching fall")
    return caught[-1]


def boundary_bracket(rises, samples):
    """FREF phases, from a CKV rise, between which a boundary must lie.

    Each sample is (fref, first), with first the index of the first CKV rise
    whose boundary the FREF edge had not yet passed, such as the rise that the
    retimer caught. The boundary then lies after
    fref - rises[first] and before fref - rises[first - 1].
    """
    if not samples:
        raise MeasureError("no samples")
    if len(rises) < 2 or any(b <= a for a, b in zip(rises, rises[1:])):
        raise MeasureError("CKV rises missing or not increasing")
    lower, upper = -math.inf, math.inf
    for fref, first in samples:
        if not math.isfinite(fref) or not 1 <= first < len(rises):
            raise MeasureError(f"sample at {fref:g} s names rise {first}, outside the record")
        lower = max(lower, fref - rises[first])
        upper = min(upper, fref - rises[first - 1])
    if lower >= upper:
        raise MeasureError("samples contradict each other: no single boundary explains them")
    return lower, upper


def intersect(first, second):
    """The part two brackets of one boundary share; none shared is an error."""
    low, high = max(first[0], second[0]), min(first[1], second[1])
    if low >= high:
        raise MeasureError("two runs bracket the boundary in different places")
    return low, high


def bracket_points(brackets, count):
    """count FREF phases spread inside the brackets, for the next sweep run.

    Brackets that overlap share their points. Otherwise each gets its share, and
    the points sit evenly inside, off the ends that are already known.
    """
    if count < 1 or not brackets or any(not hi > lo for lo, hi in brackets):
        raise MeasureError("no points or an empty bracket")
    spans = []
    for lo, hi in sorted(brackets):
        if spans and lo < spans[-1][1]:
            spans[-1] = (spans[-1][0], max(spans[-1][1], hi))
        else:
            spans.append((lo, hi))
    if count < len(spans):
        raise MeasureError("fewer points than brackets")
    points = []
    for n, (lo, hi) in enumerate(spans):
        share = count // len(spans) + (1 if n < count % len(spans) else 0)
        points += [lo + (hi - lo) * (k + 1) / (share + 1) for k in range(share)]
    return points


def retimer_samples(times, ckv, fref, ckr, level, start):
    """The CKV rises, and (fref, index of the CKV rise caught) for each FREF rise after start.

    Earlier FREF edges are start-up settling. CKR must be low at each FREF rise
    and rise exactly once before the next one, and that rise names the catch.
    """
    for wave in (ckv, fref, ckr):
        if len(wave) != len(times):
            raise MeasureError("waveforms of unequal length")
    edges = crossings(times, ckv, level)
    rises = [t for t, d in edges if d > 0]
    falls = [t for t, d in edges if d < 0]
    fref_rises = [t for t, d in crossings(times, fref, level) if d > 0 and t > start]
    ckr_edges = crossings(times, ckr, level)
    if not fref_rises:
        raise MeasureError("fref never rose")
    samples = []
    for n, when in enumerate(fref_rises):
        stop = fref_rises[n + 1] if n + 1 < len(fref_rises) else times[-1]
        before = [d for t, d in ckr_edges if t < when]
        if before and before[-1] > 0:
            raise MeasureError(f"ckr still high at the fref rise at {when:g} s")
        ckr_rises = [t for t, d in ckr_edges if when < t < stop and d > 0]
        if len(ckr_rises) != 1:
            raise MeasureError(f"{len(ckr_rises)} ckr rises after the fref rise at {when:g} s")
        samples.append((when, retimer_catch(rises, falls, ckr_rises[0])))
    return rises, samples


def boundary_summary(tdc_range, retimer_range, step):
    """Both boundaries as bracket centres, their difference in taps and the wider bracket.

    The difference is taken between the bracket ends, at whichever of its two
    extremes lies farther from zero, because a bracket from one FREF rise can be
    almost a tap wide and its centre would then hide most of the error.
    """
    if step <= 0 or not math.isfinite(step):
        raise MeasureError("tap step must be positive")
    for low, high in (tdc_range, retimer_range):
        if not (math.isfinite(low) and math.isfinite(high) and high > low):
            raise MeasureError("empty or open bracket")
    tdc_mid = (tdc_range[0] + tdc_range[1]) / 2
    retimer_mid = (retimer_range[0] + retimer_range[1]) / 2
    least = retimer_range[0] - tdc_range[1]
    most = retimer_range[1] - tdc_range[0]
    worst = most if abs(most) >= abs(least) else least
    return dict(tdc=tdc_mid, retimer=retimer_mid, difference_taps=worst / step,
                resolution=max(tdc_range[1] - tdc_range[0], retimer_range[1] - retimer_range[0]))


# DEVICE COUNT

def count_devices(library, top):
    """BSIM-CMG devices simulated by the deck top, expanding subcircuits of library."""
    subckts, body, name = {}, [], None
    for line in _join(library + "\n" + top):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, body = words[1].lower(), []
        elif head == ".ends":
            if name is None:
                raise MeasureError(".ends without .subckt")
            subckts[name] = body
            name = None
        elif name is not None:
            body.append(words)
    if name is not None:
        raise MeasureError(f"subcircuit {name} not closed")
    memo = {}

    def size(lines, stack):
        total = 0
        for words in lines:
            kind = words[0][0].lower()
            if kind == "n":
                total += 1
            elif kind == "x":
                cell = [w for w in words[1:] if "=" not in w][-1].lower()
                if cell not in subckts:
                    raise MeasureError(f"unknown subcircuit {cell}")
                if cell in stack:
                    raise MeasureError(f"recursive subcircuit {cell}")
                if cell not in memo:
                    memo[cell] = size(subckts[cell], stack | {cell})
                total += memo[cell]
        return total

    top_lines = []
    depth = 0
    for line in _join(top):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            depth += 1
        elif words[0].lower() == ".ends":
            depth -= 1
        elif depth == 0:
            top_lines.append(words)
    return size(top_lines, frozenset())


def _join(text):
    """Lines with continuations joined and comments removed."""
    out = []
    control = False
    for raw in text.split("\n"):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        lead = line.strip().lower()
        if lead == ".control":
            control = True
        if control:
            control = lead != ".endc"
            continue
        if lead.startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line)
    return out
