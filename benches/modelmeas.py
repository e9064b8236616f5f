"""Measurements on the model bench's records: settling, phase transfer, bandwidth and peaking."""

import cmath
import math


class MeasureError(ValueError):
    pass


F_REF = 250e6
# CKR cycles from the FREF sample to the DCO word: the fall capture, the phase
# pipeline register and the word register
LOOP_LATENCY = 3


# RECORDS

def parse_records(text):
    """The bench's record file as a dict of lists, one per record kind.

    C: index, tone, reference offset (ps), DCO phase (cycles), coarse, medium,
    fine, locked, gear. R: reference index and time (ps) of the start. T: tone,
    MHz, first index, settle and measured cycles. F and V: FREF and CKV rises (ps).
    P: time (ps) and words when the preset reached the DCO. S: status words.
    A record file without its closing D line is cut short and raises.
    """
    records = {"C": [], "R": [], "T": [], "F": [], "V": [], "P": [], "S": [], "X": [], "E": [], "M": []}
    closed = False
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        try:
            if kind == "C":
                k, tone = int(words[1]), int(words[2])
                offset, phase = float(words[3]), float(words[4])
                codes = [int(w) for w in words[5:10]]
                if len(codes) != 5:
                    raise IndexError
                records["C"].append((k, tone, offset, phase) + tuple(codes))
            elif kind == "R":
                records["R"].append((int(words[1]), float(words[2])))
            elif kind == "T":
                records["T"].append((int(words[1]), float(words[2]), int(words[3]), int(words[4]),
                                     int(words[5])))
            elif kind in ("F", "V"):
                records[kind].append(float(words[1]) if kind == "V" else
                                     (float(words[1]), int(words[2]), int(words[3]), int(words[4])))
            elif kind == "P":
                records["P"].append((float(words[1]), int(words[2]), int(words[3]), int(words[4])))
            elif kind == "S":
                records["S"].append(dict(w.split("=", 1) for w in words[1:]))
                records["S"][-1] = {k: int(v) for k, v in records["S"][-1].items()}
            elif kind == "X":
                records["X"].append(int(words[1]))
            elif kind == "E":
                records["E"].append(" ".join(words[1:]))
            elif kind == "M":
                records["M"].append((words[1], int(words[2])))
            elif kind == "D":
                closed = True
            else:
                raise MeasureError(f"line {number}: unknown record {kind}")
        except (IndexError, ValueError) as error:
            if isinstance(error, MeasureError):
                raise
            raise MeasureError(f"line {number}: garbled {kind} record")
    if not closed:
        raise MeasureError("the record file has no closing line; the run stopped short")
    if records["X"]:
        raise MeasureError(f"no CKV rise around reference edge {records['X'][0]}")
    for kind in ("C", "V"):
        values = records[kind]
        for a, b in zip(values, values[1:]):
            if (a[0] if kind == "C" else a) >= (b[0] if kind == "C" else b):
                raise MeasureError(f"{kind} records out of order")
    return records


# SETTLING

def settle_time(indices, phases, fcw, start_index, start_ps, window=128, limit=50e-6, tail=500,
                ref_period_ps=4000.0, origin_ps=1000.0):
    """Time in us from start_ps to the end of the first window after which every
    windowed frequency error stays within limit.

    phases[i] is the DCO phase in cycles at reference edge indices[i], the edge
    lying at origin_ps + index * ref_period_ps. The windowed error at edge k is
    (phase(k) - phase(k - window)) / (window * fcw) - 1. At least tail settled
    edges must follow, or the run did not show settling.
    """
    if len(indices) != len(phases) or len(indices) < window + tail + 1:
        raise MeasureError("too few reference edges for a settling time")
    if fcw <= 0 or window <= 0 or limit <= 0:
        raise MeasureError("control word, window and limit must be positive")
    if any(b != a + 1 for a, b in zip(indices, indices[1:])):
        raise MeasureError("reference edges are missing from the record")
    errors = []
    for i in range(window, len(phases)):
        errors.append((indices[i], (phases[i] - phases[i - window]) / (window * fcw) - 1.0))
    settled = None
    for k, error in reversed(errors):
        if abs(error) > limit:
            break
        settled = k
    if settled is None or errors[-1][0] - settled < tail:
        raise MeasureError("the frequency never stayed within the limit")
    if settled < start_index:
        raise MeasureError("settled before the start")
    return (origin_ps + settled * ref_period_ps - start_ps) * 1e-6


# TRANSFER FUNCTION

def tone_phasor(indices, values, omega):
    """Phasor P + jQ of the sine P sin(omega k) + Q cos(omega k) in values, fitted
    together with an offset and a slope so that drift and frequency error drop out."""
    n = len(values)
    if n != len(indices) or n < 8:
        raise MeasureError("too few samples for a tone fit")
    k0 = indices[0]
    basis = [[math.sin(omega * (k - k0)), math.cos(omega * (k - k0)), 1.0, (k - k0) / n] for k in indices]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * v for row, v in zip(basis, values)) for i in range(4)]
    solution = solve(normal, right)
    return complex(solution[0], solution[1])


def solve(matrix, vector, least_pivot=1e-12, what="tone fit"):
    """Solution of a small square system by elimination with partial pivoting."""
    n = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(n)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < least_pivot:
            raise MeasureError(f"{what} is singular")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(n):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    return [rows[i][n] / rows[i][i] for i in range(n)]


def transfer(cycles, tones, fcw, ref_period_ps=4000.0):
    """Complex DCO phase response to the reference phase at each tone.

    cycles holds (index, tone, reference offset in ps, DCO phase in cycles, ...).
    A reference edge that comes later by d ps is a reference phase of
    -d * fcw / ref_period_ps UI. The DCO phase is taken against k * fcw.
    Returns a list of (MHz, complex response), lowest tone first.
    """
    by_index = {c[0]: c for c in cycles}
    result = []
    for tone, mhz, first, settle, measure in tones:
        if mhz <= 0 or measure < 16:
            raise MeasureError(f"tone {tone} is malformed")
        span = range(first + settle, first + settle + measure)
        rows = [by_index.get(k) for k in span]
        if any(r is None or r[1] != tone for r in rows):
            raise MeasureError(f"tone {tone} at {mhz} MHz has missing cycles")
        indices = [r[0] for r in rows]
        reference = [-r[2] * fcw / ref_period_ps for r in rows]
        dco_phase = [r[3] - fcw * r[0] for r in rows]
        omega = 2 * math.pi * mhz * 1e6 * ref_period_ps * 1e-12
        applied = tone_phasor(indices, reference, omega)
        if abs(applied) == 0:
            raise MeasureError(f"tone {tone} has no reference modulation")
        result.append((mhz, tone_phasor(indices, dco_phase, omega) / applied))
    result.sort()
    return result


def bandwidth_and_peaking(response):
    """-3 dB frequency (MHz, log-interpolated) and peaking (dB) of a closed-loop response.

    The lowest tone must pass with a gain near 1 and a phase near 0, or the response
    is not a tracking loop's (a swapped sign shows as a phase near 180 degrees).
    """
    if len(response) < 4:
        raise MeasureError("too few tones")
    frequencies = [f for f, _ in response]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("tone frequencies not increasing")
    low = response[0][1]
    if not (0.7 < abs(low) < 1.4) or abs(cmath.phase(low)) > math.radians(30):
        raise MeasureError(f"lowest tone response {abs(low):.3f} at {math.degrees(cmath.phase(low)):.0f} degrees")
    decibels = [20 * math.log10(max(abs(h), 1e-12)) for _, h in response]
    bandwidth = None
    for i in range(1, len(response)):
        if decibels[i] < -3.0:
            f0, f1 = math.log(frequencies[i - 1]), math.log(frequencies[i])
            d0, d1 = decibels[i - 1], decibels[i]
            bandwidth = math.exp(f0 + (-3.0 - d0) * (f1 - f0) / (d1 - d0))
            break
    if bandwidth is None:
        raise MeasureError("the response never falls 3 dB")
    return bandwidth, max(decibels)


# SMALL GEAR IN THE Z DOMAIN

def small_gear_response(mhz, gain=1.0, alpha=9 / 128, rho=2 ** -11, latency=None, ref_hz=F_REF):
    """Closed-loop phase response of the Small gear at mhz: proportional alpha and
    integral rho on the phase error, the word applied latency cycles after the
    sample, and gain the true over the calibrated fine step."""
    if latency is None:
        latency = LOOP_LATENCY
    z = cmath.exp(2j * math.pi * mhz * 1e6 / ref_hz)
    controller = alpha + rho / (1 - 1 / z)
    loop = gain * controller * z ** (-latency) / (z - 1)
    return loop / (1 + loop)
