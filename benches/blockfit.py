"""Block fits for the real-number models: DCO bit weights and period law, TDC, retimer, counter."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clocking  # noqa: E402
import dco  # noqa: E402
import edges  # noqa: E402
import modelmeas  # noqa: E402
import spicerun  # noqa: E402
import tdc  # noqa: E402
import tdcmeas  # noqa: E402


class FitError(ValueError):
    pass


TABLE_KEYS = {
    "corner": 1, "t0_ps": 1, "coarse_ps": 6, "medium_ps": 7, "fine_ps": 7, "law": 1, "duty": 1,
    "start_ps": 1, "tap_ps": 1, "tap0_ps": 1, "taps": 1, "retimer_ps": 1, "retimer_setup_ps": 1,
    "counter_stage_ps": 1, "counter_sample_ps": 1,
}


# PERIOD LAW
# A bank capacitor sits behind a switch, so it loads the ring less when the edges
# are fast. The period follows T = t0 + X (1 - law t0 / T), with X the linear load
# in ps and law t0 the switch time constant. law = 0 is the linear law T = t0 + X.

def law_period(t0, law, load):
    """Period in ps of the linear load in ps."""
    total = t0 + load
    root = total * total - 4.0 * load * law * t0
    if t0 <= 0 or root < 0:
        raise FitError(f"period law undefined at t0 {t0}, law {law}, load {load}")
    return (total + math.sqrt(root)) / 2.0


def law_load(t0, law, period):
    """Linear load that gives the period, the inverse of law_period."""
    denominator = period - law * t0
    if t0 <= 0 or denominator <= 0:
        raise FitError(f"period {period} lies outside the law t0 {t0}, law {law}")
    return period * (period - t0) / denominator


def code_load(table, coarse, medium, fine):
    """Linear load of a code from the table's per-bit periods (each bit alone)."""
    t0, law = table["t0_ps"], table["law"]
    load = 0.0
    for word, key, width in ((coarse, "coarse_ps", 6), (medium, "medium_ps", 7), (fine, "fine_ps", 7)):
        if not 0 <= word < 2 ** width:
            raise FitError(f"{key} code {word} out of range")
        for bit in range(width):
            if (word >> bit) & 1:
                load += law_load(t0, law, t0 + table[key][bit])
    return load


def code_period(table, coarse, medium, fine):
    """Model period in ps of a code, as the DCO model computes it."""
    return law_period(table["t0_ps"], table["law"], code_load(table, coarse, medium, fine))


# LEAST SQUARES

def gauss_newton(residuals, start, iterations=60):
    """Parameters that minimise the sum of squared residuals(p), from start."""
    p = list(start)
    for _ in range(iterations):
        r = residuals(p)
        jacobian = []
        for j in range(len(p)):
            delta = 1e-6 * max(1.0, abs(p[j]))
            shifted = list(p)
            shifted[j] += delta
            jacobian.append([(a - b) / delta for a, b in zip(residuals(shifted), r)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(len(p))]
                  for i in range(len(p))]
        gradient = [-sum(a * b for a, b in zip(jacobian[i], r)) for i in range(len(p))]
        step = modelmeas.solve(normal, gradient, least_pivot=1e-300, what="least-squares system")
        p = [a + b for a, b in zip(p, step)]
        if max(abs(s) / max(1.0, abs(a)) for s, a in zip(step, p)) < 1e-10:
            break
    return p


# DCO FITS

def fit_coarse(codes, periods):
    """t0, law and each coarse bit's period alone from periods (ps) of coarse codes.

    Medium and fine are 0 in every code. codes must hold 0 and each bit alone.
    Returns (t0, law, weights, rms residual).
    """
    if len(codes) != len(periods) or len(codes) < 9:
        raise FitError("need at least 9 coarse codes with their periods")
    if any(not math.isfinite(p) or p <= 0 for p in periods):
        raise FitError("a period is not a positive number")
    measured = dict(zip(codes, periods))
    if 0 not in measured or any((1 << i) not in measured for i in range(6)):
        raise FitError("the codes must hold 0 and every bit alone")
    t0 = measured[0]
    start = [t0, 0.1] + [measured[1 << i] - t0 for i in range(6)]

    def residuals(p):
        t0_fit, law = p[0], p[1]
        out = []
        for code, period in zip(codes, periods):
            load = sum(p[2 + i] for i in range(6) if (code >> i) & 1)
            out.append(law_period(t0_fit, law, load) - period)
        return out

    p = gauss_newton(residuals, start)
    t0, law = p[0], p[1]
    if not -1.0 < law < 1.0:
        raise FitError(f"fitted law {law:.4f} is out of range")
    weights = [law_period(t0, law, p[2 + i]) - t0 for i in range(6)]
    rms = math.sqrt(sum(r * r for r in residuals(p)) / len(codes))
    return t0, law, weights, rms


MID = 64
BANK_ORDER = ["base", ("m", 5), ("m", 4), ("m", 3), "base", ("m", 2), ("m", 1), ("m", 0), ("m", 6),
              "base", ("f", 5), ("f", 4), ("f", 3), "base", ("f", 2), ("f", 1), ("f", 0), ("f", 6), "base"]


def bank_codes(base_coarse):
    """Codes of the bank run around mid-code (medium and fine 64).

    Bits 0 to 5 are each switched on from the base, and bit 6 is read as the
    64-to-63 carry, so the model is exact at mid-code and on its major carries,
    where the loop runs and calibrates.
    """
    codes = []
    for item in BANK_ORDER:
        if item == "base":
            codes.append((base_coarse, MID, MID))
        else:
            bank, bit = item
            word = MID - 1 if bit == 6 else MID | (1 << bit)
            codes.append((base_coarse, word, MID) if bank == "m" else (base_coarse, MID, word))
    return codes


def fit_bank(t0, law, codes, periods):
    """Each medium and fine bit's period alone from a bank run around mid-code.

    Each code is compared with the base periods on either side of it, interpolated
    in run order so that a slow drift cancels, and the step is taken on the law's
    linear axis. Bit 6 is the sum of bits 0 to 5 plus the 63-to-64 carry.
    """
    if len(codes) != len(periods) or len(codes) < 3:
        raise FitError("bank run too short or ragged")
    if any(not math.isfinite(p) or p <= 0 for p in periods):
        raise FitError("a period is not a positive number")
    base = codes[0]
    if base[1:] != (MID, MID) or codes[-1] != base:
        raise FitError("the bank run must start and end on its mid-code base")
    visits = [k for k, c in enumerate(codes) if c == base]
    loads = {"m": [None] * 7, "f": [None] * 7}
    for k, code in enumerate(codes):
        if code == base:
            continue
        if code[0] != base[0]:
            raise FitError(f"code {code} leaves the base band")
        if code[2] == MID:
            bank, word = "m", code[1]
        elif code[1] == MID:
            bank, word = "f", code[2]
        else:
            raise FitError(f"code {code} moves both banks")
        if word == MID - 1:
            bit = 6
        elif word & MID and bin(word).count("1") == 2:
            bit = (word ^ MID).bit_length() - 1
        else:
            raise FitError(f"code {code} is not one bit on the base")
        before = max(v for v in visits if v < k)
        after = min(v for v in visits if v > k)
        share = (k - before) / (after - before)
        base_period = periods[before] + share * (periods[after] - periods[before])
        step = law_load(t0, law, periods[k]) - law_load(t0, law, base_period)
        loads[bank][bit] = -step if bit == 6 else step
    weights = []
    for bank in ("m", "f"):
        if None in loads[bank]:
            raise FitError(f"a {'medium' if bank == 'm' else 'fine'} bit was not measured")
        loads[bank][6] += sum(loads[bank][:6])
        if min(loads[bank]) <= 0:
            raise FitError(f"a {'medium' if bank == 'm' else 'fine'} bit does not lower the frequency")
        weights.append([law_period(t0, law, x) - t0 for x in loads[bank]])
    return weights[0], weights[1]


def duty_cycle(rises, falls):
    """Mean high time over the mean period from matched rising and falling edges."""
    highs, periods = [], []
    for a, b in zip(rises, rises[1:]):
        inside = [t for t in falls if a < t < b]
        if len(inside) != 1:
            raise FitError("edges do not alternate")
        highs.append(inside[0] - a)
        periods.append(b - a)
    if not periods:
        raise FitError("too few edges for a duty cycle")
    return sum(highs) / sum(periods)


# DCO RUNS

def dco_run(ctx, name, segments, least=2):
    """Periods (ps) of each segment of one transient and the CKV edges."""
    deck, stop, windows = dco.build_deck(ctx, name, segments, max_step=dco.FAST_STEP)
    ctx.run(name, deck, end_time=stop)
    rows = spicerun.read_wrdata(ctx.dir / f"{name}.dat")
    if any(len(r) != 4 for r in rows):
        raise spicerun.SimError(f"{name}: garbled wrdata")
    times = [r[0] for r in rows]
    ckv = [r[1] for r in rows]
    rises = edges.crossings(times, ckv, ctx.vdd / 2)
    falls = edges.crossings(times, ckv, ctx.vdd / 2, rising=False)
    periods = []
    for start, stop_w in windows:
        inside = [t for t in rises if start <= t <= stop_w]
        periods.append(dco.fitted_period(inside, least) * 1e12)
    ctx.devices = max(ctx.devices, tdcmeas.count_devices(ctx.netlist.read_text(), deck))
    return periods, windows, rises, falls


COARSE_CODES = [0, 1, 2, 4, 8, 16, 32, 63, 3, 7, 15, 31, 48, 24, 40, 12]
# A slow corner's band at code c runs near (60 + 6 c) * 1.6 ps, so each window
# holds at least three periods there.
SLOW_PS_PER_CODE = (96.0, 9.6)


def window_for(code):
    estimate = (SLOW_PS_PER_CODE[0] + SLOW_PS_PER_CODE[1] * code) * 1e-12
    return max(0.5e-9, 3.2 * estimate)


def fit_dco(ctx, log=print):
    """The DCO part of the table from two transients."""
    # COARSE AND LAW
    # The first segment keeps every bank on, as the logic resets it, for the start time.
    segments = [((63, 127, 127), 0.0, 1.6e-9)]
    segments += [((c, 0, 0), 0.2e-9, window_for(c)) for c in COARSE_CODES]
    periods, windows, rises, _ = dco_run(ctx, "model_coarse", segments)
    enable = dco.START + dco.EDGE / 2
    first = [t for t in rises if t > enable]
    if not first:
        raise FitError("the DCO never started")
    start_ps = (first[0] - enable) * 1e12
    t0, law, coarse, rms = fit_coarse(COARSE_CODES, periods[1:])
    log(f"# coarse fit: t0 {t0:.3f} ps, law {law:.4f}, rms residual {rms:.3f} ps")

    # MEDIUM AND FINE AROUND MID-CODE NEAR 5 GHZ
    partial = {"t0_ps": t0, "law": law, "coarse_ps": coarse, "medium_ps": [0.0] * 7, "fine_ps": [0.0] * 7}
    base = min(range(64), key=lambda c: abs(code_period(partial, c, 0, 0) - 185.0))
    codes = bank_codes(base)
    segments = [(c, dco.FIRST_SETTLE if i == 0 else 0.3e-9, 1.6e-9) for i, c in enumerate(codes)]
    periods, windows, rises, falls = dco_run(ctx, "model_bank", segments, least=3)
    medium, fine = fit_bank(t0, law, codes, periods)
    base_windows = [w for w, c in zip(windows, codes) if c == codes[0]]
    duty = sum(duty_cycle([t for t in rises if a <= t <= b], [t for t in falls if a <= t <= b])
               for a, b in base_windows) / len(base_windows)
    log(f"# bank fit on coarse {base}: base period {periods[0]:.3f} ps, duty {duty:.4f}")
    return dict(t0_ps=t0, law=law, coarse_ps=coarse, medium_ps=medium, fine_ps=fine, duty=duty,
                start_ps=start_ps, bank_base=base, coarse_rms_ps=rms)


# TDC

TDC_END = 1.25e-9


def tdc_deck(ctx, data):
    """The TDC bench's chain and drivers, run only past the first FREF sample."""
    text = tdc.deck(ctx, data)
    line = f".tran 0.5p {tdc.END:.4g} 0 {tdc.MAX_STEP:.3g} uic"
    if line not in text:
        raise FitError("the TDC deck has no transient line to shorten")
    return text.replace(line, f".tran 0.5p {TDC_END:.4g} 0 {tdc.MAX_STEP:.3g} uic")


def fit_tdc(ctx):
    data = ctx.dir / "model_tdc_waves.txt"
    if data.exists():
        data.unlink()
    text = tdc_deck(ctx, data)
    ctx.run("model_tdc", text, end_time=TDC_END)
    columns = list(zip(*spicerun.read_wrdata(data)))
    if len(columns) != 3 + 2 * tdc.TAPS:
        raise FitError(f"{data}: {len(columns)} columns")
    times, ckv, fref = list(columns[0]), list(columns[1]), list(columns[2])
    taps = [list(c) for c in columns[3:3 + tdc.TAPS]]
    outs = [list(c) for c in columns[3 + tdc.TAPS:]]
    half = ctx.vdd / 2
    stats = tdcmeas.step_stats(tdcmeas.edge_table(times, ckv, taps, half))

    # Sampling instant of the flops after the FREF rise
    fref_edges = [t for t, d in tdcmeas.crossings(times, fref, half) if d > 0]
    if not fref_edges:
        raise FitError("fref never rose in the TDC run")
    fref_rise = fref_edges[0]
    k = next((k for k, t in enumerate(times) if t >= fref_rise + tdc.HOLD_EARLY), None)
    if k is None:
        raise FitError("the TDC run ends before its outputs settle")
    bits = tdcmeas.logic_bits([wave[k] for wave in outs], half)
    first, last, wrong = tdcmeas.sample_window(times, taps, bits, half,
                                               fref_rise - tdc.SEARCH_EARLY,
                                               fref_rise + tdc.SEARCH_LATE, tdc.SEARCH_STEP,
                                               tdc.SAMPLE_TOLERANCE * stats["step"])
    sample = (first + last) / 2 - fref_rise
    ctx.devices = max(ctx.devices, tdcmeas.count_devices(ctx.netlist.read_text(), text))
    return dict(tap_ps=stats["step"] * 1e12, chain_ps=stats["chain"] * 1e12,
                tdc_head_ps=stats["head"] * 1e12, tdc_sample_ps=sample * 1e12,
                tap0_ps=(stats["head"] - sample) * 1e12, tdc_sample_mismatch=wrong)


# RETIMER AND COUNTER

VERNIER_GHZ = 5.5
VERNIER_CYCLES = 32
VERNIER_PERIODS = 4      # CKV periods in one reference period, plus a vernier step


def vernier_rises(period):
    """REF_IN rises whose phase against the CKV grid slides by period / VERNIER_CYCLES."""
    reference = VERNIER_PERIODS * period + period / VERNIER_CYCLES
    return [0.6e-9 + k * reference for k in range(VERNIER_CYCLES)], reference


def vernier_deck(ctx, period, rises, reference, stop, data):
    high = reference / 2
    points = ["0 0"]
    for t in rises:
        points += [f"{t:.6e} 0", f"{t + 40e-12:.6e} {{vdd}}", f"{t + high:.6e} {{vdd}}",
                   f"{t + high + 40e-12:.6e} 0"]
    signals = ["v(fref)", "v(ckv)", "v(ckr)", "v(s0)", "v(s1)", "v(s2)", "v(q2)",
               "v(xcnt.t0)", "v(xcnt.t1)", "v(xcnt.t2)"]
    return f"""* retimer and counter vernier
{ctx.includes()}
Vdrv vdrv 0 {{vdd}}
Vrb vrb 0 {{vdd}}
Vrt vrt 0 {{vdd}}
Vcnt vcnt 0 {{vdd}}
Vref refsrc 0 pwl({' '.join(points)})
Rref refsrc ref_in 200
Xrb vrb 0 ref_in fref refbuf
{clocking.fref_load()}
Xrt vrt 0 fref ckv ckr retimer
Xcnt vcnt 0 ckv ckr s0 s1 s2 q2 counter
{clocking.ckv_driver(period)}
{clocking.inverter_load("c1", "ckr")}
Cl5 ckr 0 {{0.5f*wire_scale}}
{clocking.inverter_load("b0", "s0")}
{clocking.inverter_load("b1", "s1")}
{clocking.inverter_load("b2", "s2")}
{clocking.inverter_load("u2", "q2")}
{clocking.control(stop, signals, data, step=clocking.COUNTER_STEP)}"""


def setup_bounds(fref_rises, ckv_rises, caught):
    """Setup time (FREF to the catching CKV rise) bracketed by every observation.

    caught[k] is the CKV rise that caught FREF rise k. A rise r catches FREF when
    r - FREF >= setup, so a caught rise gives an upper bound and the rise before
    it, which missed, a lower bound.
    """
    low, high = -math.inf, math.inf
    for fref, rise in zip(fref_rises, caught):
        index = ckv_rises.index(rise)
        high = min(high, rise - fref)
        if index > 0:
            low = max(low, ckv_rises[index - 1] - fref)
    if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
        raise FitError(f"the retimer's catch is not consistent: setup between {low} and {high}")
    return low, high


def measure_vernier(time, wave, vdd):
    """Retimer setup and delay, counter stage and sample delays from the vernier run."""
    half = vdd / 2
    fref = [t for t in edges.crossings(time, wave["fref"], half) if t > 0.5e-9]
    ckv_rises = edges.crossings(time, wave["ckv"], half)
    ckv_falls = edges.crossings(time, wave["ckv"], half, rising=False)
    ckr_rises = edges.crossings(time, wave["ckr"], half)
    if len(fref) < 8:
        raise FitError(f"only {len(fref)} FREF rises")
    caught, delays = [], []
    for t in fref[:-1]:
        t_ckr = edges.first_after(ckr_rises, t)
        t_fall = edges.last_before(ckv_falls, t_ckr)
        caught.append(edges.last_before(ckv_rises, t_fall))
        delays.append(t_ckr - t_fall)
    low, high = setup_bounds(fref[:-1], ckv_rises, caught)

    # Each bit toggles one stage after the bit below it, bit 0 after the CKV rise
    stages = []
    for name, clock in (("t0", ckv_rises), ("t1", None), ("t2", None)):
        moves = sorted(edges.crossings(time, wave[name], half) + edges.crossings(time, wave[name], half, False))
        if clock is None:
            clock = previous
        for t in moves:
            source = [c for c in clock if c < t]
            if source and t - source[-1] < 100e-12:
                stages.append(t - source[-1])
        previous = edges.crossings(time, wave[name], half)
    if len(stages) < 10:
        raise FitError("too few counter ripple edges")

    sample = []
    moves = sorted(t for n in ("s0", "s1", "s2") for rising in (True, False)
                   for t in edges.crossings(time, wave[n], half, rising))
    for t_ckr in ckr_rises:
        after = [t for t in moves if t_ckr < t < t_ckr + 150e-12]
        if after:
            sample.append(max(after) - t_ckr)
    if len(sample) < 4:
        raise FitError("s seldom changed after a CKR rise")
    return dict(retimer_setup_ps=(low + high) / 2 * 1e12, retimer_setup_span_ps=(high - low) * 1e12,
                retimer_ps=sum(delays) / len(delays) * 1e12,
                counter_stage_ps=sum(stages) / len(stages) * 1e12,
                counter_sample_ps=sum(sample) / len(sample) * 1e12)


def fit_clocking(ctx):
    period = 1 / (VERNIER_GHZ * 1e9)
    rises, reference = vernier_rises(period)
    stop = rises[-1] + reference
    data = "model_vernier.txt"
    text = vernier_deck(ctx, period, rises, reference, stop, data)
    ctx.run("model_vernier", text, end_time=stop)
    names = ["fref", "ckv", "ckr", "s0", "s1", "s2", "q2", "t0", "t1", "t2"]
    cols = clocking.columns(ctx, data, len(names))
    ctx.devices = max(ctx.devices, tdcmeas.count_devices(ctx.netlist.read_text(), text))
    return measure_vernier(cols[0], dict(zip(names, cols[1:])), ctx.vdd)


# TABLE FILE

def format_table(corner, values, command="make tables"):
    lines = [f"# Generated by {command} (benches/model.py) from the block benches at {corner}; do not edit",
             f"corner {corner}"]
    for key, count in TABLE_KEYS.items():
        if key == "corner":
            continue
        value = values[key]
        numbers = value if isinstance(value, (list, tuple)) else [value]
        if len(numbers) != count:
            raise FitError(f"{key} has {len(numbers)} values, not {count}")
        lines.append(f"{key} " + " ".join(f"{v:.6g}" if not isinstance(v, int) else str(v) for v in numbers))
    for key in sorted(set(values) - set(TABLE_KEYS)):
        if isinstance(values[key], (int, float)):
            lines.append(f"{key} {values[key]:.6g}")
    return "\n".join(lines) + "\n"


def read_table(path):
    """A table file as a dict; a missing key, a short or garbled line raises."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read table {path}: {error}")
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        if key == "corner":
            if len(rest) != 1:
                raise FitError(f"{path}:{number}: corner needs one word")
            values[key] = rest[0]
            continue
        try:
            numbers = [float(w) for w in rest]
        except ValueError:
            raise FitError(f"{path}:{number}: {key} holds a word that is not a number")
        if not numbers or not all(math.isfinite(v) for v in numbers):
            raise FitError(f"{path}:{number}: {key} has no finite value")
        expected = TABLE_KEYS.get(key)
        if expected is not None and len(numbers) != expected:
            raise FitError(f"{path}:{number}: {key} needs {expected} values")
        values[key] = numbers if expected and expected > 1 else numbers[0]
    missing = [k for k in TABLE_KEYS if k not in values]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return values


def fit_all(ctx, log=print):
    """Every key of the table at the context's corner."""
    values = {"corner": ctx.corner, "taps": tdc.TAPS}
    values.update(fit_dco(ctx, log))
    values.update(fit_tdc(ctx))
    values.update(fit_clocking(ctx))
    return values
