"""Random jitter estimate at 6.0 GHz from DCO phase noise, TDC quantisation and fine-bank quantisation."""

import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockfit  # noqa: E402
import modelmeas  # noqa: E402


class JitterError(ValueError):
    pass


F0 = 6.0e9
F_REF = 250e6
F_LOW, F_HIGH = 10e3, 100e6
POINTS_PER_DECADE = 100
# A measured response point may sit this far from the fitted loop before the
# fit is refused. The tones' own scatter from the TDC step is up to about 0.12.
FIT_LIMIT = 0.2
SOURCES = ("dco", "tdc", "fine")


# CLOSED LOOP

def closed_loop(mhz, gain):
    """Closed-loop reference-to-DCO phase transfer H of the Small gear at a loop gain ratio."""
    return modelmeas.small_gear_response(mhz, gain)


def fit_loop(response, low=0.3, high=3.0, steps=2700):
    """Loop gain ratio whose H lies nearest the measured complex response, and the largest
    distance of a measured point from it. response holds (MHz, complex H)."""
    if len(response) < 4:
        raise JitterError("too few response points to fit the loop")
    for mhz, value in response:
        if not (mhz > 0 and math.isfinite(value.real) and math.isfinite(value.imag)):
            raise JitterError(f"response point at {mhz} MHz is not finite")

    def cost(gain):
        return sum(abs(value - closed_loop(mhz, gain)) ** 2 for mhz, value in response)

    gains = [low + (high - low) * i / steps for i in range(steps + 1)]
    gain = min(gains, key=cost)
    worst = max(abs(value - closed_loop(mhz, gain)) for mhz, value in response)
    if gain in (low, high):
        raise JitterError(f"loop gain ratio fit ended on its bound {gain}")
    if worst > FIT_LIMIT:
        raise JitterError(f"a measured response point lies {worst:.3f} from the fitted loop")
    return gain, worst


# PHASE NOISE SOURCES (one-sided S_phi, rad^2/Hz, at the DCO)

def tdc_phase_noise(tap_s, f0=F0, f_ref=F_REF):
    """TDC quantisation, white at the reference rate: (2 pi f0 tap)^2 / 12 spread over f_ref / 2."""
    if tap_s <= 0:
        raise JitterError("the TDC step must be positive")
    return (2 * math.pi * f0 * tap_s) ** 2 / 12 * 2 / f_ref


def fine_phase_noise(frequency, lsb_hz, f_ref=F_REF):
    """Fine-bank frequency quantisation held for one reference cycle:
    S_phi = (1/6) (lsb / f)^2 / f_ref sinc^2(f / f_ref)."""
    if lsb_hz <= 0:
        raise JitterError("the fine LSB must be positive")
    x = math.pi * frequency / f_ref
    sinc = math.sin(x) / x
    return (lsb_hz / frequency) ** 2 / (6 * f_ref) * sinc ** 2


def fine_lsb(table, codes):
    """Mean fine LSB (Hz) over the whole fine range at the coarse and medium codes, from the
    fitted fine weights."""
    coarse, medium, _ = codes
    return (1e12 / blockfit.code_period(table, coarse, medium, 0)
            - 1e12 / blockfit.code_period(table, coarse, medium, 127)) / 127


# INTEGRAL

def frequency_grid(low=F_LOW, high=F_HIGH, per_decade=POINTS_PER_DECADE):
    if not 0 < low < high:
        raise JitterError("the band must run upwards from a positive frequency")
    count = max(2, round(math.log10(high / low) * per_decade) + 1)
    return [low * (high / low) ** (i / (count - 1)) for i in range(count)]


def integrate(frequencies, psd):
    """Trapezoid integral of a PSD over its frequency points."""
    if len(frequencies) != len(psd) or len(frequencies) < 2:
        raise JitterError("a PSD needs two or more points, one value each")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise JitterError("frequencies must increase")
    if any(not math.isfinite(s) or s < 0 for s in psd):
        raise JitterError("a PSD value is negative or not finite")
    return sum((f1 - f0) * (s0 + s1) / 2 for f0, f1, s0, s1 in zip(frequencies, frequencies[1:], psd, psd[1:]))


def rms_jitter(frequencies, psd, f0=F0):
    """RMS jitter (s) of a carrier at f0 from its one-sided phase noise S_phi (rad^2/Hz)."""
    return math.sqrt(integrate(frequencies, psd)) / (2 * math.pi * f0)


# BUDGET

def budget(dco_phase_noise, gain, tap_ps, lsb_hz, f0=F0, f_ref=F_REF, frequencies=None):
    """S_phi of each source at the output over the band, and the jitter of each and of their sum.

    The DCO and the fine bank enter at the DCO and see |1 - H|^2, and the TDC
    enters with the reference phase and sees |H|^2. The TDC error is in DCO
    cycles already, so it needs no scaling by the control word.
    """
    frequencies = frequencies or frequency_grid()
    white_tdc = tdc_phase_noise(tap_ps * 1e-12, f0, f_ref)
    rows = []
    for f in frequencies:
        h = closed_loop(f / 1e6, gain)
        high_pass, low_pass = abs(1 - h) ** 2, abs(h) ** 2
        free = dco_phase_noise(f)
        rows.append(dict(frequency=f, free=free, dco=free * high_pass, tdc=white_tdc * low_pass,
                         fine=fine_phase_noise(f, lsb_hz, f_ref) * high_pass))
    for row in rows:
        row["total"] = sum(row[s] for s in SOURCES)
    jitter = {s: rms_jitter(frequencies, [r[s] for r in rows], f0) for s in SOURCES + ("total",)}
    return rows, jitter


def ssb_dbc(psd):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided S_phi."""
    return 10 * math.log10(psd / 2) if psd > 0 else float("-inf")


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "dco_free_dbc", "dco_dbc", "tdc_dbc", "fine_dbc", "total_dbc"])
        for r in rows:
            writer.writerow([f"{r['frequency']:.6g}"] + [f"{ssb_dbc(r[k]):.3f}"
                                                        for k in ("free", "dco", "tdc", "fine", "total")])


def read_csv(path):
    """Rows of a phase-noise CSV as dicts of floats; a short, empty or garbled file raises."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error}")
    header = ["frequency_hz", "dco_free_dbc", "dco_dbc", "tdc_dbc", "fine_dbc", "total_dbc"]
    if not lines or lines[0] != header:
        raise JitterError(f"{path}: missing or wrong header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(header):
            raise JitterError(f"{path}:{number}: {len(line)} fields")
        try:
            rows.append({k: float(v) for k, v in zip(header, line)})
        except ValueError:
            raise JitterError(f"{path}:{number}: a field is not a number")
    if len(rows) < 2:
        raise JitterError(f"{path}: fewer than two frequencies")
    return rows


def response_at(cases, fcw=24.0):
    """The measured complex response of the model case at a control word."""
    found = [c for c in cases if abs(c["fcw"] - fcw) < 1e-9]
    if not found:
        raise JitterError(f"no model case at FCW {fcw}")
    response = found[0]["response"]
    if any(not isinstance(value, complex) for _, value in response):
        raise JitterError("the response holds no phase")
    return response
