"""Waveform measurements for the TDC benches."""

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

def sample_window(times, taps, bits, level, start, stop, resolution):
    """Instants in [start, stop] at which the chain state explains the captured bits.

    bits[i] is the flop output, the inverse of tap i. Returns the first and last
    instant with the fewest mismatching taps, and that count.
    """
    if len(bits) != len(taps) or not bits:
        raise MeasureError("bits and taps differ in number")
    if stop <= start or resolution <= 0:
        raise MeasureError("empty search range")
    best, first, last = None, None, None
    count = int(round((stop - start) / resolution)) + 1
    cursor = [0] * len(taps)
    for k in range(count):
        instant = start + k * resolution
        wrong = 0
        for i, wave in enumerate(taps):
            j = cursor[i]
            while j + 1 < len(times) and times[j + 1] <= instant:
                j += 1
            cursor[i] = j
            if j + 1 < len(times):
                frac = (instant - times[j]) / (times[j + 1] - times[j])
                value = wave[j] + frac * (wave[j + 1] - wave[j])
            else:
                value = wave[j]
            predicted = 1 if value < level else 0
            wrong += predicted != bits[i]
        if best is None or wrong < best:
            best, first, last = wrong, instant, instant
        elif wrong == best and last is not None and abs(instant - last - resolution) < resolution / 2:
            last = instant
    return first, last, best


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

def last_rise(bits):
    """Tap reached by the most recent CKV rise, decoded as the logic decodes it.

    Odd taps read CKV inverted, a single-tap bubble is voted out by its two
    neighbours, and a higher tap shows an older CKV, so the rise lies where the
    level drops from 1 at tap i to 0 at tap i + 1.
    """
    if len(bits) < 3 or any(b not in (0, 1) for b in bits):
        raise MeasureError("captured code missing or not logic levels")
    raw = [b ^ (i % 2) for i, b in enumerate(bits)]
    level = ([raw[0]]
             + [1 if raw[i - 1] + raw[i] + raw[i + 1] >= 2 else 0 for i in range(1, len(raw) - 1)]
             + [raw[-1]])
    for i in range(len(level) - 1):
        if level[i] == 1 and level[i + 1] == 0:
            return i
    raise MeasureError("no CKV rise in the captured code")


def nearest_rise(rises, when, period):
    """Index of the CKV rise nearest to when, which must lie within a quarter period."""
    if not rises or period <= 0:
        raise MeasureError("no CKV rises or no period")
    index = min(range(len(rises)), key=lambda k: abs(rises[k] - when))
    if abs(rises[index] - when) > period / 4:
        raise MeasureError(f"no CKV rise within a quarter period of {when:g} s")
    return index


def decoded_rise(rises, period, head, step, fref, tap):
    """Index of the CKV rise that the TDC reports at tap for a sample at fref.

    That rise reached tap 0 head after it left the ckv net and tap i i steps
    later, so it left about head + (tap + 0.5) steps before fref.
    """
    if head <= 0 or step <= 0:
        raise MeasureError("chain delays must be positive")
    return nearest_rise(rises, fref - head - (tap + 0.5) * step, period)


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
    whose boundary the FREF edge had not yet passed: the rise after the TDC's
    last rise, or the rise that the retimer caught. The boundary then lies after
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


def sweep_samples(times, ckv, fref, ckr, outs, level, read_delay, period, head, step, start):
    """The CKV rises, and (fref, first rise not passed) for the TDC and the retimer.

    Each FREF rise after start is one sample; earlier edges are start-up settling.
    The TDC's code is read read_delay after it, and the retimer's catch is taken
    from the one CKR rise that must follow it.
    """
    for wave in [ckv, fref, ckr] + list(outs):
        if len(wave) != len(times):
            raise MeasureError("waveforms of unequal length")
    edges = crossings(times, ckv, level)
    rises = [t for t, d in edges if d > 0]
    falls = [t for t, d in edges if d < 0]
    fref_rises = [t for t, d in crossings(times, fref, level) if d > 0 and t > start]
    ckr_edges = crossings(times, ckr, level)
    if not fref_rises:
        raise MeasureError("fref never rose")
    tdc, retimer = [], []
    for n, when in enumerate(fref_rises):
        stop = fref_rises[n + 1] if n + 1 < len(fref_rises) else times[-1]
        read = when + read_delay
        if read >= stop:
            raise MeasureError(f"code after the fref rise at {when:g} s is read too late")
        k = next(k for k, t in enumerate(times) if t >= read)
        bits = [1 if wave[k] > level else 0 for wave in outs]
        last = decoded_rise(rises, period, head, step, when, last_rise(bits))
        tdc.append((when, last + 1))

        # ckr low at the fref rise, and exactly one rise before the next
        before = [d for t, d in ckr_edges if t < when]
        if before and before[-1] > 0:
            raise MeasureError(f"ckr still high at the fref rise at {when:g} s")
        ckr_rises = [t for t, d in ckr_edges if when < t < stop and d > 0]
        if len(ckr_rises) != 1:
            raise MeasureError(f"{len(ckr_rises)} ckr rises after the fref rise at {when:g} s")
        retimer.append((when, retimer_catch(rises, falls, ckr_rises[0])))
    return rises, tdc, retimer


def boundary_summary(tdc_range, retimer_range, step):
    """Both boundaries as bracket centres, their difference in taps and the wider bracket."""
    if step <= 0 or not math.isfinite(step):
        raise MeasureError("tap step must be positive")
    for low, high in (tdc_range, retimer_range):
        if not (math.isfinite(low) and math.isfinite(high) and high > low):
            raise MeasureError("empty or open bracket")
    tdc_mid = (tdc_range[0] + tdc_range[1]) / 2
    retimer_mid = (retimer_range[0] + retimer_range[1]) / 2
    return dict(tdc=tdc_mid, retimer=retimer_mid, difference_taps=(retimer_mid - tdc_mid) / step,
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
