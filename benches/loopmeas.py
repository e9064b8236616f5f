import math
import re
from pathlib import Path

import edges
import phase

F_REF_NOMINAL = 250e6


class LoopMeasureError(ValueError):
    pass


# LOGIC TRACE

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path, names):
    """Value changes of single-bit nodes in a VCD file, as {name: [(time_s, 0, 1 or None)]}.

    An unknown or floating value reads None. Every name asked for must be in the file.
    """
    path = Path(path)
    if not path.exists():
        raise LoopMeasureError(f"{path}: no such file")
    text = path.read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise LoopMeasureError(f"{path}: no timescale")
    unit = int(scale.group(1)) * UNITS[scale.group(2)]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        codes[code] = name
    missing = [n for n in names if n not in codes.values()]
    if missing:
        raise LoopMeasureError(f"{path}: no node {', '.join(missing)}")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise LoopMeasureError(f"{path}: no end of definitions")
    changes = {name: [] for name in codes.values()}
    now = 0.0
    for token in body[1].split():
        if token.startswith("$"):
            continue
        if token.startswith("#"):
            try:
                stamp = int(token[1:]) * unit
            except ValueError:
                raise LoopMeasureError(f"{path}: garbled time {token}") from None
            if stamp < now:
                raise LoopMeasureError(f"{path}: time goes back at {token}")
            now = stamp
            continue
        value, code = token[0].lower(), token[1:]
        if value not in "01xz" or code not in codes:
            raise LoopMeasureError(f"{path}: garbled change {token}")
        changes[codes[code]].append((now, None if value in "xz" else int(value)))
    for name in names:
        if not changes[name]:
            raise LoopMeasureError(f"{path}: node {name} never takes a value")
    return {name: changes[name] for name in names}


def word_history(bits, signed=False):
    """Changes of a word whose bit histories are given most significant first."""
    stamps = sorted({t for history in bits for t, _ in history})
    result = []
    for stamp in stamps:
        levels = []
        for history in bits:
            level = None
            for t, value in history:
                if t > stamp:
                    break
                level = value
            levels.append(level)
        if any(level is None for level in levels):
            value = None
        else:
            value = 0
            for level in levels:
                value = 2 * value + level
            if signed and levels[0]:
                value -= 1 << len(levels)
        if not result or result[-1][1] != value:
            result.append((stamp, value))
    return result


def value_at(history, when):
    """The word's value at a time, the last change at or before it."""
    value = None
    found = False
    for t, level in history:
        if t > when:
            break
        value, found = level, True
    if not found:
        raise LoopMeasureError(f"no value at {when:.4e} s")
    return value


def time_average(history, start, stop):
    """Mean of the word over [start, stop]; an unknown value on the way fails."""
    if stop <= start:
        raise LoopMeasureError("empty averaging window")
    total = 0.0
    level = value_at(history, start)
    moment = start
    for t, value in history:
        if t <= start:
            continue
        if t >= stop:
            break
        if level is None:
            raise LoopMeasureError(f"unknown word at {moment:.4e} s")
        total += level * (t - moment)
        level, moment = value, t
    if level is None:
        raise LoopMeasureError(f"unknown word at {moment:.4e} s")
    total += level * (stop - moment)
    return total / (stop - start)


# COUNT

def caught_edges(ckv_rises, ckv_falls, ckr_rises):
    """Index of the CKV rise that the retimer caught for each CKR rise: the rise before
    the last CKV fall ahead of CKR, since CKR follows that fall within one period."""
    for name, train in (("CKV rise", ckv_rises), ("CKV fall", ckv_falls), ("CKR rise", ckr_rises)):
        if any(b <= a for a, b in zip(train, train[1:])):
            raise LoopMeasureError(f"{name} times do not increase")
    caught = []
    for ckr in ckr_rises:
        falls = [t for t in ckv_falls if t < ckr]
        if not falls:
            raise LoopMeasureError(f"no CKV fall before the CKR rise at {ckr:.4e} s")
        rises = [i for i, t in enumerate(ckv_rises) if t < falls[-1]]
        if not rises:
            raise LoopMeasureError(f"no CKV rise before the CKR rise at {ckr:.4e} s")
        caught.append(rises[-1])
    return caught


def boundary_errors(fref_rises, ckv_rises, caught_index, offset, tolerance):
    """Cycles whose caught edge is not the one that the TDC places FREF after. The TDC
    sees CKV offset late, so its edge is the first CKV rise after FREF less offset. A
    FREF within tolerance of that boundary may go either way and is not judged."""
    if len(fref_rises) != len(caught_index) or not fref_rises:
        raise LoopMeasureError("need one caught edge for each FREF rise")
    if tolerance < 0 or not math.isfinite(offset):
        raise LoopMeasureError("negative tolerance or an offset that is not a number")
    errors = 0
    for fref, caught in zip(fref_rises, caught_index):
        seen = fref - offset
        later = [i for i, t in enumerate(ckv_rises) if t > seen]
        if not later or later[0] == 0:
            raise LoopMeasureError(f"no CKV rises around FREF at {fref:.4e} s")
        expected = later[0]
        near = min(ckv_rises[expected] - seen, seen - ckv_rises[expected - 1])
        if caught != expected and near > tolerance:
            errors += 1
    return errors


def count_errors(caught_index, counts, modulo=256):
    """Cycles whose logic count disagrees with the CKV rises up to the caught edge. The
    counter has no reset, so the offset is the most common one, and an unreadable count
    (None) is an error."""
    try:
        return edges.count_errors(caught_index, counts, modulo)
    except edges.MeasureError as error:
        raise LoopMeasureError(str(error)) from None


# SIGN OF THE CORRECTION

def sign_errors(phases, corrections, latency=2, dead_band=0.0):
    """Cycles whose fine-word correction has the sign that grows the phase error.

    corrections[k] is the applied word less the word for no phase error, in effect over
    reference cycle k, and answers phases[k - latency]. A positive phase error is a
    slow DCO, which a lower word corrects. A correction of zero is no error, and a phase
    within dead_band of zero, below the detector's resolution, is not judged.
    """
    check_series(phases, "phase")
    check_series(corrections, "correction")
    if len(phases) != len(corrections):
        raise LoopMeasureError("phases and corrections differ in length")
    if latency < 0 or len(phases) < latency + 3:
        raise LoopMeasureError("too few cycles to judge")
    if dead_band < 0:
        raise LoopMeasureError("negative dead band")
    errors = 0
    for k in range(latency, len(phases)):
        cause = phases[k - latency]
        if abs(cause) > dead_band and corrections[k] * cause > 0:
            errors += 1
    return errors


# GAIN AND TRAJECTORY

def check_series(values, what):
    if not values:
        raise LoopMeasureError(f"no {what} values")
    for value in values:
        if value is None or not math.isfinite(value):
            raise LoopMeasureError(f"a {what} value is missing or not finite")


def gain_fit(phases, words):
    """Least-squares fit of the per-cycle phase change, phases[k + 1] - phases[k], to the
    fine word applied over cycle k: the gain in UI per code per cycle, and the word at
    which the phase stands still."""
    check_series(phases, "phase")
    check_series(words, "word")
    if len(phases) != len(words) + 1:
        raise LoopMeasureError("need one word for each cycle between two phases")
    if len(words) < 3:
        raise LoopMeasureError("too few cycles for a gain fit")
    changes = [b - a for a, b in zip(phases, phases[1:])]
    mean_word = sum(words) / len(words)
    mean_change = sum(changes) / len(changes)
    spread = sum((w - mean_word) ** 2 for w in words)
    if spread < 1e-9 * len(words):
        raise LoopMeasureError("the fine word never moved, so no gain can be fitted")
    gain = sum((w - mean_word) * (c - mean_change) for w, c in zip(words, changes)) / spread
    if gain == 0:
        raise LoopMeasureError("the phase does not follow the fine word")
    neutral = mean_word - mean_change / gain
    residual = max(abs(c - mean_change - gain * (w - mean_word)) for w, c in zip(words, changes))
    return dict(gain=gain, neutral=neutral, residual=residual)


def gain_error_pct(model_gain, transistor_gain):
    """Difference of the model's gain from the transistors', as a share of theirs."""
    for value in (model_gain, transistor_gain):
        if value is None or not math.isfinite(value):
            raise LoopMeasureError("a gain is missing or not finite")
    if transistor_gain == 0:
        raise LoopMeasureError("the transistors' gain is zero")
    return 100 * abs(model_gain - transistor_gain) / abs(transistor_gain)


def trajectory_error_pct(model_phases, transistor_phases, step):
    """Largest difference of two phase trajectories, cycle by cycle, as a share of the step."""
    check_series(model_phases, "model phase")
    check_series(transistor_phases, "transistor phase")
    if len(model_phases) != len(transistor_phases):
        raise LoopMeasureError("the trajectories differ in length")
    if len(model_phases) < 3:
        raise LoopMeasureError("too few cycles to compare")
    if not step or not math.isfinite(step):
        raise LoopMeasureError("the step is zero or not a number")
    return 100 * max(abs(m - t) for m, t in zip(model_phases, transistor_phases)) / abs(step)


# DETECTOR ANCHOR

def detector_zero(edge_phases, logic_phases):
    """Fit the logic's phase error to the phase from edges, which has an arbitrary origin,
    and return the edge phase at which the logic reads zero and the detector's gain."""
    check_series(edge_phases, "edge phase")
    check_series(logic_phases, "logic phase")
    if len(edge_phases) != len(logic_phases) or len(edge_phases) < 3:
        raise LoopMeasureError("need at least three pairs of edge and logic phases")
    mean_edge = sum(edge_phases) / len(edge_phases)
    mean_logic = sum(logic_phases) / len(logic_phases)
    spread = sum((e - mean_edge) ** 2 for e in edge_phases)
    if spread < 1e-6:
        raise LoopMeasureError("the phase never moved, so the detector cannot be fitted")
    gain = sum((e - mean_edge) * (g - mean_logic)
               for e, g in zip(edge_phases, logic_phases)) / spread
    if gain <= 0:
        raise LoopMeasureError(f"the logic's phase follows the edges with gain {gain:.3f}")
    return dict(zero=mean_edge - mean_logic / gain, gain=gain)


# RUN RECORD

def loop_cycles(record, threshold, fcw, start_code):
    """Per reference cycle of one loop run: the phase from edges against the logic's zero,
    the logic's count and the caught edge, the logic's phase error, and the fine word over
    the cycle (time average, middle) and at its FREF rise. Cycle 0 is the FREF sample on
    which the logic aligns its phase error to the preset phase (start_code, in 1/128 UI)."""
    rows = read_rows(record["edges"], 3)
    times = [r[0] for r in rows]
    fref = phase.rising_edges(times, [r[1] for r in rows], threshold)
    ckv = phase.rising_edges(times, [r[3] for r in rows], threshold)
    ckv_falls = edges.crossings(times, [r[3] for r in rows], threshold, rising=False)
    ckr = phase.rising_edges(times, [r[5] for r in rows], threshold)

    names = ([f"drv{i}" for i in reversed(range(8))] + [f"dphase{i}" for i in reversed(range(12))]
             + [f"df{i}" for i in reversed(range(7))])
    trace = read_vcd(record["logic"], names)
    counts = word_history([trace[n] for n in names[:8]])
    logic_phase = word_history([trace[n] for n in names[8:20]], signed=True)
    fine = word_history([trace[n] for n in names[20:]])

    # FREF edges that have CKV edges before them, and their CKR rises
    fref = [t for t in fref if ckv[0] < t]
    used = len(fref) - 3
    if used < 4:
        raise LoopMeasureError(f"only {len(fref)} FREF rises in the run")
    ckr_after = []
    for t in fref[:used]:
        later = [c for c in ckr if c > t]
        if not later or later[0] - t > 0.5 / F_REF_NOMINAL:
            raise LoopMeasureError(f"no CKR rise within half a cycle of FREF at {t:.4e} s")
        ckr_after.append(later[0])
    caught = caught_edges(ckv, ckv_falls, ckr_after)

    # The count of FREF sample k shows after CKR rise k + 1, its phase error after rise
    # k + 2 and its word after rise k + 3; each is read at a later FREF rise, before the
    # next CKR.
    samples = []
    for k in range(used):
        samples.append(dict(
            fref=fref[k], caught=caught[k],
            count=value_at(counts, fref[k + 2]),
            logic_phase=value_at(logic_phase, fref[k + 3]),
            word=time_average(fine, fref[k], fref[k + 1]),
            word_mid=value_at(fine, (fref[k] + fref[k + 1]) / 2),
            word_at_fref=value_at(fine, fref[k])))

    # The logic's phase error reads zero until it shows the start phase on two samples:
    # the first, taken across the preset's word change and skipped, and the alignment.
    start = [k for k, s in enumerate(samples) if s["logic_phase"] != 0]
    if (not start or start[0] + 1 >= len(samples)
            or samples[start[0]]["logic_phase"] != start_code
            or samples[start[0] + 1]["logic_phase"] != start_code):
        raise LoopMeasureError(f"the logic never aligned its phase error to {start_code}/128 UI")
    samples = samples[start[0] + 1:]
    if len(samples) < 4:
        raise LoopMeasureError(f"only {len(samples)} cycles after the alignment")

    missing = [s for s in samples if s["logic_phase"] is None or s["word_mid"] is None]
    if missing:
        raise LoopMeasureError(f"unknown logic output at {missing[0]['fref']:.4e} s")

    # Every FREF rise from the alignment that CKV edges enclose has an edge phase.
    first = samples[0]["fref"]
    enclosed = [t for t in fref if first <= t < ckv[-1]]
    raw = phase.phase_errors(enclosed, ckv, fcw, 0.0)
    anchor = detector_zero(raw[:len(samples)], [s["logic_phase"] / 128 for s in samples])
    for s, value in zip(samples, raw):
        s["phase"] = value - anchor["zero"]
    anchor["phases"] = [value - anchor["zero"] for value in raw]
    anchor["ckv_rises"] = ckv
    return samples, anchor


def read_rows(path, vectors):
    """Rows of an ngspice wrdata file with one time column for each vector."""
    path = Path(path)
    if not path.exists():
        raise LoopMeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().split("\n")):
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise LoopMeasureError(f"{path}: garbled line {number + 1}") from None
        if len(row) != 2 * vectors:
            raise LoopMeasureError(f"{path}: line {number + 1} has {len(row)} columns")
        rows.append(row)
    if len(rows) < 2:
        raise LoopMeasureError(f"{path}: no data")
    return rows
