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


def phase_errors(fref_edges, ckv_edges, fcw, settled_cycles=8):
    """Phase error phi(k) = R_r - R_v in UI at every FREF rise k, sign as the logic's phi_E
    (positive when the DCO lags). The reference accumulates fcw a cycle. The origin is the
    settled phase: the mean over the last settled_cycles FREF edges is taken as zero."""
    if not fcw or not math.isfinite(fcw) or fcw <= 0:
        raise PhaseError(f"control word {fcw} is not a positive number")
    for name, edges in (("FREF", fref_edges), ("CKV", ckv_edges)):
        if len(edges) < 2:
            raise PhaseError(f"too few {name} edges ({len(edges)})")
        if any(not math.isfinite(t) for t in edges):
            raise PhaseError(f"non-finite {name} edge")
        if any(b <= a for a, b in zip(edges, edges[1:])):
            raise PhaseError(f"{name} edges do not increase")
    if len(fref_edges) < settled_cycles + 1:
        raise PhaseError(f"{len(fref_edges)} FREF edges, need more than {settled_cycles}")

    reference_period = (fref_edges[-1] - fref_edges[0]) / (len(fref_edges) - 1)
    ckv_period = (ckv_edges[-1] - ckv_edges[0]) / (len(ckv_edges) - 1)
    ratio = reference_period / ckv_period
    if abs(ratio / fcw - 1) > 0.05:
        raise PhaseError(f"CKV runs at {ratio:.3f} times FREF, not near the control word {fcw}")

    origin = fref_edges[0]
    raw = [fcw * k - (dco_phase(ckv_edges, t) - dco_phase(ckv_edges, origin))
           for k, t in enumerate(fref_edges)]
    settled = sum(raw[-settled_cycles:]) / settled_cycles
    return [value - settled for value in raw]


def lock_figures(errors, start_index=0, settled_cycles=8):
    """Start phase error (signed) and the largest |phase error| over the last cycles."""
    if len(errors) < settled_cycles + 1 or start_index >= len(errors) - settled_cycles:
        raise PhaseError("too few cycles after the start for a settled window")
    return {
        "start_phase_error_ui": errors[start_index],
        "transistor_phase_error_ui": max(abs(e) for e in errors[-settled_cycles:]),
    }
