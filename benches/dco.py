#!/usr/bin/env python3
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

BANKS = (("c", 6), ("m", 7), ("f", 7))
EDGE = 20e-12          # code and enable edges at the sources
SOURCE_OHMS = 1000     # source impedance of every digital input
START = 0.3e-9         # en rises here
MAX_STEP = 2.5e-12     # 65 points a cycle at 6 GHz
# The open switch nodes take about 1.3 ns at ss to settle after the all-on
# start, so the first segment of a run waits longer.
FIRST_SETTLE = 1.5e-9
FAST_STEP = 1.5e-12    # bands above about 15 GHz; 2.5 ps stalls there at ff
BAND_LOW, BAND_HIGH = 4.0e9, 6.0e9
FINE_OVER_MEDIUM = 1 / 8   # designed C_F / C_M
# Medium 127 puts a band near 3 GHz at ss, where 0.5 ns can hold a single rising
# edge, so every all-on medium window is longer.
BOTTOM_WINDOW = 0.8e-9
BAND_WINDOW = 0.5e-9
# A switch that turns off leaves its node to drift through a one-fin keeper,
# and the first period 0.15 ns after a coarse carry read up to 3 % off at tt.
# A code that only turns switches on settles within the short time.
SWITCH_SETTLE = 0.15e-9
OPEN_SETTLE = 0.45e-9
EDGES_PER_WINDOW = 2.2     # periods a band window holds, two rising edges with margin
# The scan windows were sized for ss, whose range tops out near 12 GHz, and
# shrink with the ring's speed at the other corners.
SLOW_TOP = 12e9
MID = 64


# MEASUREMENT

def crossings(times, values, level):
    """Rising crossings of level, linearly interpolated between samples."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("waveform is empty or garbled")
    found = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if v0 < level <= v1:
            t0, t1 = times[i - 1], times[i]
            if t1 <= t0:
                raise ValueError("time does not increase")
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def fitted_period(edges, least=4):
    """Period as the least-squares slope of edge time against edge count."""
    n = len(edges)
    if n < least:
        raise ValueError(f"only {n} edges, need {least}")
    mean_k = (n - 1) / 2
    mean_t = sum(edges) / n
    num = sum((k - mean_k) * (t - mean_t) for k, t in enumerate(edges))
    den = sum((k - mean_k) ** 2 for k in range(n))
    period = num / den
    if period <= 0:
        raise ValueError("edges out of order")
    return period


def window_frequency(edges, start, stop, least=3):
    return 1 / fitted_period([t for t in edges if start <= t <= stop], least)


def average_power(times, currents, vdd, start, stop):
    """Mean supply power over [start, stop] from a sampled supply current (trapezoid)."""
    energy = 0.0
    for i in range(1, len(times)):
        t0, t1 = max(times[i - 1], start), min(times[i], stop)
        if t1 > t0:
            energy += 0.5 * (currents[i - 1] + currents[i]) * (t1 - t0)
    if stop <= start or times[0] > start or times[-1] < stop:
        raise ValueError("power window outside the waveform")
    return abs(energy) * vdd / (stop - start)


def band_figures(tops, bottoms, low=BAND_LOW, high=BAND_HIGH):
    """Least overlap (% of the band step) and least medium range (band steps).

    tops[k] is band k at medium 0 and bottoms[k] at medium 127. A higher coarse
    code loads the ring more, so band k + 1 lies below band k. Only bands that
    reach into [low, high] count, and each needs band k + 1 measured too.
    """
    overlaps, ranges = [], []
    for k in sorted(tops):
        if k + 1 not in tops or k not in bottoms:
            continue
        if tops[k] < low or bottoms[k] > high:
            continue
        step = tops[k] - tops[k + 1]
        span = tops[k] - bottoms[k]
        if step <= 0 or span <= 0:
            raise ValueError(f"band {k} is not monotonic: step {step:.4g}, span {span:.4g}")
        overlaps.append(100 * (span - step) / step)
        ranges.append(span / step)
    if not overlaps:
        raise ValueError("no measured band pair reaches into the range")
    return min(overlaps), min(ranges)


def ratio_error(fine_span_hz, fine_codes, medium_span_hz, medium_codes, design=FINE_OVER_MEDIUM):
    """Measured fine LSB over medium LSB against the designed ratio, in %."""
    if fine_span_hz <= 0 or medium_span_hz <= 0 or fine_codes <= 0 or medium_codes <= 0:
        raise ValueError("spans must be positive")
    measured = (fine_span_hz / fine_codes) / (medium_span_hz / medium_codes)
    return 100 * abs(measured / design - 1), measured


# DECK

def bits(word, width):
    if not 0 <= word < 2 ** width:
        raise ValueError(f"code {word} out of range")
    return [(word >> i) & 1 for i in range(width)]


def build_deck(ctx, name, segments, max_step=MAX_STEP):
    """One transient that steps through segments of (codes, settle, measure).

    codes is a (coarse, medium, fine) tuple. Returns the deck, its end time and
    the measure windows.
    """
    t = START + 0.2e-9
    times, windows, words = [], [], []
    for codes, settle, measure in segments:
        times.append(t)
        words.append(codes)
        windows.append((t + settle, t + settle + measure))
        t += settle + measure
    stop = t

    lines = [f"* dco bench {name}", ctx.includes().rstrip(),
             ".option method=trap",
             "vdco vdd 0 {vdd}",
             "vload vddl 0 {vdd}",
             "xdco vdd 0 en " + " ".join(f"{b}{i}" for b, n in BANKS for i in range(n))
             + " ckv dco",
             "",
             "* ENABLE AND CODES",
             f"ven en_s 0 pwl(0 0 {START:.4g} 0 {START + EDGE:.4g} {{vdd}})",
             f"ren en_s en {SOURCE_OHMS}"]
    for bank_index, (bank, width) in enumerate(BANKS):
        levels = [bits(w[bank_index], width) for w in words]
        for i in range(width):
            # every bank starts on, as the logic resets it, so each switch node
            # that turns off later starts from the same state
            points = [(0.0, 1), (times[0], 1), (times[0] + EDGE, levels[0][i])]
            for k in range(1, len(words)):
                if levels[k][i] != levels[k - 1][i]:
                    points.append((times[k], levels[k - 1][i]))
                    points.append((times[k] + EDGE, levels[k][i]))
            pwl = " ".join(f"{p:.6g} {{{'vdd' if v else 0}}}" for p, v in points)
            lines.append(f"v{bank}{i} {bank}{i}_s 0 pwl({pwl})")
            lines.append(f"r{bank}{i} {bank}{i}_s {bank}{i} {SOURCE_OHMS}")

    # The TDC chain, counter, retimer and output divider each put one or two
    # small gates on ckv. Until they are placed here, three kit-sized
    # inverters with their own wire loads stand in for them.
    lines += ["",
              "* CKV LOAD REPLICA",
              "Nl1p l1 ckv vddl vddl pmos_lvt l=20n nfin=2",
              "Nl1n l1 ckv 0 0 nmos_lvt l=20n nfin=2",
              "Nl2p l2 ckv vddl vddl pmos_lvt l=20n nfin=4",
              "Nl2n l2 ckv 0 0 nmos_lvt l=20n nfin=4",
              "Nl3p l3 ckv vddl vddl pmos_lvt l=20n nfin=4",
              "Nl3n l3 ckv 0 0 nmos_lvt l=20n nfin=4",
              "cl1 l1 0 {0.15f*wire_scale}",
              "cl2 l2 0 {0.15f*wire_scale}",
              "cl3 l3 0 {0.15f*wire_scale}",
              "cckvwire ckv 0 {0.15f*wire_scale}",
              "",
              f".tran 1p {stop:.6g} 0 {max_step:.4g} uic",
              ".control",
              "set numdgt=12",
              "run",
              "let tend = time[length(time)-1]",
              "print tend",
              f"wrdata {name}.dat v(ckv) i(vdco)",
              ".endc",
              ".end", ""]
    return "\n".join(lines), stop, windows


def run_segments(ctx, name, segments, least=3, max_step=MAX_STEP):
    """Frequency and DCO supply power of each segment of one transient."""
    deck, stop, windows = build_deck(ctx, name, segments, max_step)
    try:
        ctx.run(name, deck, end_time=stop)
    except spicerun.SimError as failure:
        # ASAP7 now and then stalls on a fast band at the longer step. Rerun
        # once at the short step, and only for that failure.
        log = (ctx.dir / f"{name}.log").read_text().lower()
        if "timestep too small" not in log or max_step <= FAST_STEP:
            raise
        print(f"# {name}: rerun at {FAST_STEP:.2g} s step", file=sys.stderr)
        deck, stop, windows = build_deck(ctx, name, segments, FAST_STEP)
        ctx.run(name, deck, end_time=stop)
    rows = spicerun.read_wrdata(ctx.dir / f"{name}.dat")
    if any(len(r) != 4 for r in rows):
        raise spicerun.SimError(f"{name}: garbled wrdata")
    times = [r[0] for r in rows]
    currents = [r[3] for r in rows]
    edges = crossings(times, [r[1] for r in rows], ctx.vdd / 2)
    freqs, powers = [], []
    for start, stop_w in windows:
        inside = [t for t in edges if start <= t <= stop_w]
        freqs.append(1 / fitted_period(inside, least))
        powers.append(average_power(times, currents, ctx.vdd, inside[0], inside[-1]))
    ctx.devices = max(ctx.devices, spicerun.count_devices(
        deck, (ROOT_SPICE / "dco.sp").read_text()))
    return freqs, powers


ROOT_SPICE = Path(__file__).resolve().parent.parent / "spice"


# LOCK POINT

def lock_point(ctx, f_target_hz, tolerance_hz=1e6, max_runs=8):
    """Coarse, medium and fine codes that put the DCO within tolerance of f_target_hz.

    The ring period is close to linear in the switched capacitance, so each
    run fits the period against the codes and the next run lands on the
    solution. A bank code that rises lowers the frequency, and the steps are
    returned as magnitudes, measured at the lock point itself.
    """
    started = time.time()
    target = 1 / f_target_hz
    runs = 0

    def periods(points, tag, measure):
        nonlocal runs
        runs += 1
        if runs > max_runs:
            raise spicerun.SimError(f"lock point not found in {max_runs} runs")
        segments = [(p, FIRST_SETTLE if i == 0 else 0.3e-9, measure)
                    for i, p in enumerate(points)]
        freqs, _ = run_segments(ctx, f"lock{runs}_{tag}", segments, least=2,
                                max_step=FAST_STEP if tag == "scan" else step)
        return [1 / f for f in freqs]

    # COARSE SCAN
    scan = [0, 12, 24, 36, 48, 63]
    step = MAX_STEP
    scanned = periods([(c, MID, MID) for c in scan], "scan", 1.5e-9)
    step = MAX_STEP * min(1.0, 16e9 * scanned[0])
    coarse = None
    for c0, c1, p0, p1 in zip(scan, scan[1:], scanned, scanned[1:]):
        if p0 <= target <= p1:
            coarse = round(c0 + (target - p0) * (c1 - c0) / (p1 - p0))
            coarse_slope = (p1 - p0) / (c1 - c0)
    if coarse is None:
        raise spicerun.SimError(f"{f_target_hz:.6g} Hz lies outside the coarse range")

    # MEDIUM AND FINE SLOPES
    for attempt in range(3):
        p = periods([(coarse, MID, MID), (coarse, MID - 32, MID), (coarse, MID + 32, MID),
                     (coarse, MID, MID - 48), (coarse, MID, MID + 48)], "slopes", 1.0e-9)
        medium_slope = (p[2] - p[1]) / 64
        fine_slope = (p[4] - p[3]) / 96
        medium = MID + (target - p[0]) / medium_slope
        if 16 <= medium <= 111:
            break
        coarse = min(max(coarse + round((target - p[0]) / coarse_slope), 0), 63)
    else:
        raise spicerun.SimError("no band holds the target near mid medium code")
    medium = round(medium)
    fine = MID

    # FINE SECANT
    while True:
        p = periods([(coarse, medium, fine), (coarse, medium, fine - 16),
                     (coarse, medium, fine + 16), (coarse, medium - 4, fine),
                     (coarse, medium + 4, fine)], "verify", 2.0e-9)
        fine_slope = (p[2] - p[1]) / 32
        medium_slope = (p[4] - p[3]) / 8
        reached = 1 / p[0]
        if abs(reached - f_target_hz) <= tolerance_hz:
            break
        fine += round((target - p[0]) / fine_slope)
        if not 16 <= fine <= 111:
            medium += round((fine - MID) * fine_slope / medium_slope)
            fine = MID
        medium = min(max(medium, 4), 123)

    return dict(coarse=coarse, medium=medium, fine=fine, frequency_hz=reached,
                fine_lsb_hz=reached ** 2 * fine_slope,
                medium_lsb_hz=reached ** 2 * medium_slope,
                runs=runs, seconds=time.time() - started)


# BENCH

def interpolate_code(codes, freqs, target):
    """Code where the frequency falls through target, by linear period interpolation."""
    for c0, c1, f0, f1 in zip(codes, codes[1:], freqs, freqs[1:]):
        if f0 >= target >= f1:
            return c0 + (1 / target - 1 / f0) * (c1 - c0) / (1 / f1 - 1 / f0)
    return codes[0] if target > freqs[0] else codes[-1]


def period_at(codes, freqs, code):
    """Period at a code, linear between scanned codes and extended from the end pairs."""
    if len(codes) < 2 or len(codes) != len(freqs) or any(f <= 0 for f in freqs):
        raise ValueError("need two or more scanned codes with positive frequencies")
    i = 0
    while i < len(codes) - 2 and code > codes[i + 1]:
        i += 1
    c0, c1 = codes[i], codes[i + 1]
    p0, p1 = 1 / freqs[i], 1 / freqs[i + 1]
    return p0 + (code - c0) * (p1 - p0) / (c1 - c0)


def band_window(period, least=BAND_WINDOW):
    """Measure window that holds at least two rising edges of the expected period."""
    if period <= 0:
        raise ValueError("expected period must be positive")
    return max(least, EDGES_PER_WINDOW * period)


def turns_off(before, after):
    """True when a bank bit that is set in the codes before is clear after."""
    return any(old & ~new for old, new in zip(before, after))


band_power = []


def measure_bands(ctx, name, bands, scan, max_step=MAX_STEP):
    """Top (medium 0) and bottom (medium 127) of each band, fine at mid-code.

    scan is (codes, tops, bottoms) of the coarse scan, which sets each window.
    """
    codes, tops_scan, bottoms_scan = scan
    words = [(k, 0, MID) for k in bands] + [(k, 127, MID) for k in bands]
    windows = ([band_window(period_at(codes, tops_scan, k)) for k in bands]
               + [band_window(period_at(codes, bottoms_scan, k)) for k in bands])
    segments = []
    for i, (word, window) in enumerate(zip(words, windows)):
        if i == 0:
            settle = FIRST_SETTLE
        else:
            settle = OPEN_SETTLE if turns_off(words[i - 1], word) else SWITCH_SETTLE
        segments.append((word, settle, window))
    freqs, powers = run_segments(ctx, name, segments, least=2, max_step=max_step)
    band_power.extend(zip(freqs, powers))
    n = len(bands)
    return dict(zip(bands, freqs[:n])), dict(zip(bands, freqs[n:]))


def main():
    ctx = spicerun.Context("dco")
    started = time.time()
    figures = {}

    # ends of the range and a coarse scan, the fast codes at the short step
    fast_codes = [0, 9, 18]
    segments = [((0, 0, 0), 0.3e-9, 0.6e-9)]
    segments += [((c, m, MID), 0.2e-9, BOTTOM_WINDOW if m == 127 else 0.5e-9)
                 for c in fast_codes for m in (0, 127)]
    fast, _ = run_segments(ctx, "top", segments, least=2, max_step=FAST_STEP)
    figures["f_high_ghz"] = fast[0] / 1e9

    # Edges sharpen with the ring's speed, and a fast corner stalls at the
    # longer step, so the step shrinks with the top of the range. At ff the
    # 2.35 ps of a 22 GHz scale stalled on xdco.c0b in every deck, and 2.0 ps ran.
    step = MAX_STEP * min(1.0, 19e9 / fast[0])

    # the low bands of the slow corner run near 1.5 GHz and need the longer window
    speed = min(1.0, SLOW_TOP / fast[0])
    slow_codes = list(range(27, 64, 9))
    segments = [((63, 127, 127), 0.4e-9, 2.0e-9 * speed)]
    segments += [((c, m, MID), 0.25e-9, 1.6e-9 * speed) for c in slow_codes for m in (0, 127)]
    slow, _ = run_segments(ctx, "scan", segments, least=2, max_step=step)
    figures["f_low_ghz"] = slow[0] / 1e9
    scan = fast_codes + slow_codes
    pairs = fast[1:] + slow[1:]
    tops_scan, bottoms_scan = pairs[0::2], pairs[1::2]

    # bands that reach into the range
    first = int(interpolate_code(scan, bottoms_scan, BAND_HIGH))
    last = int(interpolate_code(scan, tops_scan, BAND_LOW)) + 1
    bands = list(range(max(first, 0), min(last, 63) + 1))
    scanned = (scan, tops_scan, bottoms_scan)
    tops, bottoms = measure_bands(ctx, "bands", bands, scanned, step)

    # The scan is coarse, so add bands at either end until the first band
    # lies wholly above the range and the last wholly below it.
    for attempt in range(4):
        extra = []
        if bottoms[min(tops)] <= BAND_HIGH and min(tops) > 0:
            extra += range(max(min(tops) - 2, 0), min(tops))
        if tops[max(tops)] >= BAND_LOW and max(tops) < 63:
            extra += range(max(tops) + 1, min(max(tops) + 3, 64))
        if not extra:
            break
        more_tops, more_bottoms = measure_bands(ctx, f"bands_more{attempt}", extra, scanned, step)
        tops.update(more_tops)
        bottoms.update(more_bottoms)
    else:
        raise ValueError("band search did not close on the range")

    # Fine and medium spans at the band nearest 5 GHz. Each carry is measured
    # between two visits of its lower code, so that any drift cancels.
    centre = min(max(round(interpolate_code(scan, tops_scan, 5.2e9)), 1), 62)
    spans = [(centre, 48, MID), (centre, 63, MID), (centre, 64, MID), (centre, 63, MID),
             (centre, 56, 0), (centre, 56, 63), (centre, 56, 64), (centre, 56, 63),
             (centre, 56, 127)]
    segments = [(codes, FIRST_SETTLE if i == 0 else 0.3e-9, 1.6e-9)
                for i, codes in enumerate(spans)]
    # A fine carry is a step of about 100 ppm, and the longer steps move it by
    # half to one LSB (1.62 against 1.08 LSB at tt with capacitors -10 %, 2.19
    # against 1.19 at ff with doubled wire loads), so the spans always run at
    # the short step.
    freqs, powers = run_segments(ctx, "spans", segments, max_step=FAST_STEP)
    m48, m63a, m64, m63b, f0, f63a, f64, f63b, f127 = freqs
    m63, f63 = (m63a + m63b) / 2, (f63a + f63b) / 2

    overlap, medium_range = band_figures(tops, bottoms)
    figures["overlap_pct"] = overlap
    figures["medium_range_coarse_steps"] = medium_range

    # Medium 48 to 63 switches the four divider-cell bits (15 LSBs) and fine
    # 0 to 127 switches all seven fine bits (127 LSBs), so the two spans are
    # of the same cell type and about the same size around the same frequency.
    error, measured = ratio_error(f0 - f127, 127, m48 - m63, 15)
    medium_lsb = (m48 - m63) / 15
    fine_lsb = (f0 - f127) / 127
    figures["fine_ratio_error_pct"] = error
    figures["fine_ratio_measured"] = measured
    figures["fine_range_medium_lsb"] = (f0 - f127) / medium_lsb
    figures["medium_carry_lsb"] = (m63 - m64) / medium_lsb
    figures["fine_carry_lsb"] = (f63 - f64) / fine_lsb
    figures["medium_lsb_mhz"] = medium_lsb / 1e6
    figures["fine_lsb_mhz"] = fine_lsb / 1e6

    # power at the band edge nearest 6 GHz
    nearest = min(band_power, key=lambda item: abs(item[0] - 6e9))
    figures["power_mw"] = nearest[1] * 1e3
    figures["power_at_ghz"] = nearest[0] / 1e9

    for name, value in figures.items():
        spicerun.figure("dco", name, value)
    spicerun.figure("dco", "devices", ctx.devices)
    spicerun.figure("dco", "sim_seconds", ctx.sim_seconds)
    print(f"# corner {ctx.corner}, wire_scale {ctx.wire_scale:g}, bands {min(tops)} to {max(tops)},"
          f" span code {centre}, wall {time.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, ValueError) as failure:
        print(f"dco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
