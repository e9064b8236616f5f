import math


class PhaseError(ValueError):
    pass


def rising_edges(times, values, threshold):
    """Times where a sampled waveform crosses threshold going up, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise PhaseError("waveform has fewer than two samples or unequal columns")
    edges = []
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        v0, v1 = values[index - 1], values[index]
        if not all(math.isfinite(x) for x in (t0, t1, v0, v1)):
            raise PhaseError(f"non-finite sample near t = {t0}")
        if t1 <= t0:
            raise PhaseError(f"time does not increase at sample {index}")
        if v0 < threshold <= v1:
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


def dco_phase(ckv_edges, when):
    """CKV phase in UI at time when: whole cycles counted from the first edge, plus the
    fraction of the current cycle by linear interpolation between its two rises."""
    if when < ckv_edges[0] or when >= ckv_edges[-1]:
        raise PhaseError(f"time {when:.4e} s lies outside the CKV edges")
    low, high = 0, len(ckv_edges) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if ckv_edges[middle] <= when:
            low = middle
        else:
            high = middle
    return low + (when - ckv_edges[low]) / (ckv_edges[low + 1] - ckv_edges[low])


def phase_errors(fref_edges, ckv_edges, fcw, start_phase):
    """Phase error phi(k) = R_r - R_v in UI at every FREF rise k, sign as the logic's phi_E
    (positive when the DCO lags). The reference accumulates fcw a cycle from the first
    edge, where the loop is started with the phase error start_phase. A frequency error
    therefore shows as a ramp, and a loop that never corrects stays at start_phase."""
    if not fcw or not math.isfinite(fcw) or fcw <= 0:
        raise PhaseError(f"control word {fcw} is not a positive number")
    if not math.isfinite(start_phase):
        raise PhaseError("start phase is not a number")
    for name, edges in (("FREF", fref_edges), ("CKV", ckv_edges)):
        if len(edges) < 2:
            raise PhaseError(f"too few {name} edges ({len(edges)})")
        if any(not math.isfinite(t) for t in edges):
            raise PhaseError(f"non-finite {name} edge")
        if any(b <= a for a, b in zip(edges, edges[1:])):
            raise PhaseError(f"{name} edges do not increase")

    reference_period = (fref_edges[-1] - fref_edges[0]) / (len(fref_edges) - 1)
    ckv_period = (ckv_edges[-1] - ckv_edges[0]) / (len(ckv_edges) - 1)
    ratio = reference_period / ckv_period
    if abs(ratio / fcw - 1) > 0.05:
        raise PhaseError(f"CKV runs at {ratio:.3f} times FREF, not near the control word {fcw}")

    origin = dco_phase(ckv_edges, fref_edges[0])
    return [start_phase + fcw * k - (dco_phase(ckv_edges, t) - origin)
            for k, t in enumerate(fref_edges)]


def lock_figures(errors, fcw, settled_cycles=8):
    """Largest |phase error| over the last cycles, the phase that the loop moved from its
    start to the mean of those cycles (signed), and their frequency error in ppm."""
    if not fcw or fcw <= 0:
        raise PhaseError(f"control word {fcw} is not a positive number")
    if settled_cycles < 2 or len(errors) < settled_cycles + 1:
        raise PhaseError("too few cycles for a settled window")
    window = errors[-settled_cycles:]
    mean = sum(window) / settled_cycles
    centre = (settled_cycles - 1) / 2
    slope = (sum((k - centre) * e for k, e in enumerate(window))
             / sum((k - centre) ** 2 for k in range(settled_cycles)))
    return {
        "transistor_phase_error_ui": max(abs(e) for e in window),
        "start_phase_error_ui": errors[0] - mean,
        "settled_frequency_error_ppm": -slope / fcw * 1e6,
    }
