"""DCO phase noise from the impulse sensitivity function and the ring devices' noise at their bias."""

import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockfit  # noqa: E402
import dco  # noqa: E402
import edges  # noqa: E402
import spicerun  # noqa: E402


class IsfError(ValueError):
    pass


F_TARGET = 6.0e9
STEPS_PER_CYCLE = 200
# The reference run cancels the drift of the open switch nodes after the code
# change, but the ring's waveform still moves in the first half nanosecond, and
# a kick 0.2 ns after the change read Gamma about 30 % off at tt.
WARMUP = 0.6e-9
KICK_CHARGE = 3e-15        # about 1 % of q_max at 6 GHz
KICK_WIDTH = 1.5e-12       # flat top
KICK_EDGE = 0.5e-12        # rise and fall, so the charge is I (width + edge)
# Kicks come 1.625 cycles apart, on n1, n2 and n3 in turn. A step of 5/8 of a
# cycle with the nodes a third of a cycle apart gives the three nodes together
# 24 phases exactly 1/24 of a cycle apart, whichever way round the ring runs.
KICK_INTERVAL = 1.625
PHASES = 24
LINEARITY_KICKS = (0, 6)   # n1 kicks a quarter cycle apart, repeated at twice the charge
# The edges in the first cycle after a kick still carry the ring's amplitude
# recovery (up to 30 fs at tt), so the settled delay is read from one cycle on.
SETTLE_AFTER = 1.0
# An edge that crosses while the next kick's pulse flows is moved by it (0.27 ps
# at ff, 0.8 ps before the pulse's centre), so the settled window stops short.
GUARD = 0.05
RING_NODES = ("n1", "n2", "n3")
# Ring devices and the ring node that each one's drain current reaches
RING_DEVICES = {"N1p": "n1", "N1n": "n1", "Nfoot": "n1", "Nhold": "n1",
                "N2p": "n2", "N2n": "n2", "N3p": "n3", "N3n": "n3"}
# The foot's noise current reaches n1 only through N1n, which passes the share
# G / (G + g_ds,foot) of it, with G = g_m + g_mb + g_ds of N1n at the same bias.
SERIES = {"Nfoot": "N1n"}
BIAS_POINTS = 16
NOISE_FREQUENCIES = (1e5, 1e6, 1e7, 1e8)
FLICKER_REFERENCE = 1e6
GRID = 256                 # points over one cycle for the cycle averages


# CODE NEAREST 6 GHZ

def nearest_code(table, target_hz=F_TARGET):
    """Coarse and medium codes (fine at mid-code) whose model period lies nearest the target."""
    target_ps = 1e12 / target_hz
    best = min((abs(blockfit.code_period(table, coarse, medium, 64) - target_ps), coarse, medium)
               for coarse in range(64) for medium in range(128))
    return best[1], best[2], 64


# KICK SCHEDULE

def kick_schedule(period, charge=KICK_CHARGE):
    """Kick offsets from the first kick, nodes and charges.

    A linearity kick repeats its original at twice the charge two whole
    cycles later, so that both land at the same phase whatever the error of
    the period estimate, and the kicks after it move on by the same two cycles.
    """
    kicks, offset = [], 0.0
    for j in range(PHASES):
        kicks.append(dict(offset=offset * period, node=RING_NODES[j % 3], charge=charge, index=len(kicks)))
        if j in LINEARITY_KICKS:
            if RING_NODES[j % 3] != "n1":
                raise IsfError(f"kick {j} is not on n1")
            offset += 2
            kicks.append(dict(offset=offset * period, node="n1", charge=2 * charge, index=len(kicks),
                              repeats=len(kicks) - 1))
        offset += KICK_INTERVAL
    return kicks


def kick_sources(kicks):
    """Current pulses into the ring nodes, one source a kick."""
    lines = []
    for kick in kicks:
        current = kick["charge"] / (KICK_WIDTH + KICK_EDGE)
        t = kick["time"]
        a, b = t - KICK_WIDTH / 2 - KICK_EDGE, t - KICK_WIDTH / 2
        c, d = t + KICK_WIDTH / 2, t + KICK_WIDTH / 2 + KICK_EDGE
        lines.append(f"ikick{kick['index']} 0 xdco.{kick['node']} "
                     f"pwl(0 0 {a:.6e} 0 {b:.6e} {current:.6e} {c:.6e} {current:.6e} {d:.6e} 0)")
    return lines


# TRANSIENT

SAVED = ["ckv", "xdco.n1", "xdco.n2", "xdco.n3", "xdco.nfoot", "xdco.enbuf"]


def isf_deck(ctx, name, codes, period, kicks, sources=True):
    """The dco bench's deck at one code, with the kick sources and the ring nodes saved.

    The first kick comes WARMUP after the codes reach the ring, and each
    kick's time is set from its offset. Without sources the deck is the
    reference run over the same span. Returns the deck and its end time.
    """
    deck, _, windows = dco.build_deck(ctx, name, [(codes, 0.0, 0.0)], max_step=period / STEPS_PER_CYCLE)
    first = windows[0][0] + WARMUP
    for kick in kicks:
        kick["time"] = first + kick["offset"]
    stop = kicks[-1]["time"] + (SETTLE_AFTER + 0.75) * period
    old_tran = next((line for line in deck.split("\n") if line.startswith(".tran")), None)
    old_write = f"wrdata {name}.dat v(ckv) i(vdco)"
    if old_tran is None or old_write not in deck or "* CKV LOAD REPLICA" not in deck:
        raise IsfError("the dco bench's deck no longer has the lines that the ISF run replaces")
    deck = deck.replace(old_tran, f".tran 0.2p {stop:.6e} 0 {period / STEPS_PER_CYCLE:.4e} uic")
    deck = deck.replace(old_write, f"wrdata {name}.dat " + " ".join(f"v({n})" for n in SAVED) + " i(vdco)")
    if sources:
        kick_lines = "\n".join(kick_sources(kicks))
        deck = deck.replace("* CKV LOAD REPLICA", f"* KICKS\n{kick_lines}\n\n* CKV LOAD REPLICA")
    return deck, stop


def read_waves(path):
    rows = spicerun.read_wrdata(path)
    width = 2 * (len(SAVED) + 1)
    if any(len(r) != width for r in rows):
        raise IsfError(f"{path}: garbled wrdata")
    times = [r[0] for r in rows]
    waves = {name: [r[2 * k + 1] for r in rows] for k, name in enumerate(SAVED)}
    waves["supply"] = [r[2 * len(SAVED) + 1] for r in rows]
    return times, waves


# PHASE STEPS FROM EDGE TRAINS

def edge_trains(times, waves, level):
    """Rising and falling crossings of every ring node and of CKV, one train each."""
    trains = {}
    for name in ("ckv", "xdco.n1", "xdco.n2", "xdco.n3"):
        trains[(name, "rise")] = edges.crossings(times, waves[name], level, rising=True)
        trains[(name, "fall")] = edges.crossings(times, waves[name], level, rising=False)
    return trains


def edge_delays(kicked, reference, period):
    """(time, delay) of every kicked edge against the same train's nearest reference edge."""
    delays = []
    for name, times in kicked.items():
        others = reference.get(name)
        if not others:
            raise IsfError(f"the reference run has no {name[0]} {name[1]} edges")
        k = 0
        for t in times:
            while k + 1 < len(others) and abs(others[k + 1] - t) < abs(others[k] - t):
                k += 1
            if abs(others[k] - t) > period / 4:
                raise IsfError(f"a {name[0]} {name[1]} edge at {t:.4e} s has no reference edge near it")
            delays.append((t, t - others[k]))
    return sorted(delays)


def phase_steps(delays, kick_times, period, stop, settle=SETTLE_AFTER, guard=GUARD):
    """Edge delay (s) that each kick adds, and the largest spread of the settled delays.

    The settled delay after a kick is the mean delay of every edge from settle
    cycles after it to guard cycles before the next kick (or to stop), and a
    kick's step is the change from the settled delay after the kick before it.
    Edges before the first kick must not be delayed at all.
    """
    if not kick_times or any(b <= a for a, b in zip(kick_times, kick_times[1:])):
        raise IsfError("kick times must be given in order")
    if kick_times[-1] + settle * period >= stop:
        raise IsfError("the run ends before the last kick has settled")
    ends = [k - guard * period for k in kick_times[1:]] + [stop]
    bounds = [(k + settle * period, end) for k, end in zip(kick_times, ends)]
    first = [d for t, d in delays if t < kick_times[0] - guard * period]
    if not first:
        raise IsfError("no edges before the first kick")
    if max(abs(d) for d in first) > 0.05 * period:
        raise IsfError("edges before the first kick differ from the reference run")
    settled, spread = [sum(first) / len(first)], 0.0
    for j, (low, high) in enumerate(bounds):
        inside = [d for t, d in delays if low < t < high]
        if not inside:
            raise IsfError(f"kick {j} has no settled edge before the next kick")
        mean = sum(inside) / len(inside)
        spread = max(spread, max(abs(d - mean) for d in inside))
        settled.append(mean)
    return [b - a for a, b in zip(settled, settled[1:])], spread


def kick_phase(rises, when, period):
    """Phase (rad) of a kick on its node's own waveform, from the node's last rising crossing."""
    last = edges.last_before(rises, when)
    return 2 * math.pi * ((when - last) / period % 1.0)


def isf_points(kicks, steps, rises, period):
    """(node, phase, Gamma / q_max) of every kick. An edge that comes later is a phase delay,
    so Gamma / q_max = -2 pi (delay / T) / dq, positive where added charge advances the ring."""
    points = []
    for kick, delay in zip(kicks, steps):
        x = kick_phase(rises[kick["node"]], kick["time"], period)
        points.append((kick["node"], x, -2 * math.pi * delay / period / kick["charge"]))
    return points


def linearity(kicks, points):
    """Gamma of a repeat kick over Gamma of its original, at the repeat whose original
    responds most. Gamma / q_max is taken per unit charge, so a linear ring gives 1."""
    pairs = []
    for kick, (_, _, g) in zip(kicks, points):
        if "repeats" in kick:
            single = points[kick["repeats"]][2]
            if single == 0:
                raise IsfError(f"kick {kick['repeats']} moved no edge")
            pairs.append((abs(single), g / single))
    if not pairs:
        raise IsfError("no repeat kicks")
    return max(pairs)[1]


# INTERPOLATION OVER ONE CYCLE

def periodic_interpolate(points, x, cycle=2 * math.pi):
    """Linear interpolation of (x, y) samples of a periodic function at x."""
    if len(points) < 2:
        raise IsfError("a periodic function needs two or more samples")
    ordered = sorted((p % cycle, v) for p, v in points)
    wrapped = [(ordered[-1][0] - cycle, ordered[-1][1])] + ordered + [(ordered[0][0] + cycle, ordered[0][1])]
    x = x % cycle
    for (x0, y0), (x1, y1) in zip(wrapped, wrapped[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    raise IsfError("interpolation point not bracketed")


def moments(samples, grid=GRID):
    """RMS and mean over one cycle of a periodic function given by (phase, value) samples."""
    values = [periodic_interpolate(samples, 2 * math.pi * i / grid) for i in range(grid)]
    return math.sqrt(sum(v * v for v in values) / grid), sum(values) / grid


def asymmetry(points):
    """RMS difference of each node's ISF samples from the other nodes' ISF, over the RMS ISF."""
    differences = []
    for node in RING_NODES:
        own = [(x, g) for n, x, g in points if n == node]
        others = [(x, g) for n, x, g in points if n != node]
        differences += [g - periodic_interpolate(others, x) for x, g in own]
    rms = math.sqrt(sum(g * g for _, _, g in points) / len(points))
    return math.sqrt(sum(d * d for d in differences) / len(differences)) / rms


# DEVICE NOISE AT THE BIAS POINTS

def ring_devices(netlist_text):
    """(name, drain, gate, source, bulk, model and sizes) of the ring devices in the dco subcircuit."""
    inside = re.search(r"^\.subckt\s+dco\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not inside:
        raise IsfError("the netlist has no dco subcircuit")
    found = {}
    for line in inside.group(0).split("\n"):
        words = line.split(";")[0].split()
        if words and words[0] in RING_DEVICES:
            if len(words) < 6:
                raise IsfError(f"device line too short: {line}")
            found[words[0]] = dict(drain=words[1], gate=words[2], source=words[3], bulk=words[4],
                                   model=" ".join(words[5:]))
    missing = [d for d in RING_DEVICES if d not in found]
    if missing:
        raise IsfError(f"ring devices missing from the dco subcircuit: {', '.join(missing)}")
    return found


def noise_deck(ctx, devices, biases, data):
    """Each ring device at each bias point, every terminal held by a source, and all drain
    currents summed into one sense source, so that each device's own noise contribution
    is its drain-current noise."""
    lines = [f"* ring device noise at {len(biases)} bias points", f".include {ctx.header}",
             ".options sparse", "vin in 0 dc 0 ac 1", "rin in 0 1k", "vsum sum 0 0", "hout out 0 vsum 1"]
    names = []
    for i, voltages in enumerate(biases):
        for name, device in devices.items():
            tag = f"{name.lower()}_{i:02d}"
            level = {}
            for terminal in ("drain", "gate", "source", "bulk"):
                node = device[terminal]
                if node not in voltages:
                    raise IsfError(f"no bias for node {node} of {name}")
                level[terminal] = voltages[node]
            lines += [f"vd_{tag} d_{tag} sum {level['drain']:.6f}",
                      f"vg_{tag} g_{tag} 0 {level['gate']:.6f}",
                      f"vs_{tag} s_{tag} 0 {level['source']:.6f}",
                      f"vb_{tag} b_{tag} 0 {level['bulk']:.6f}",
                      f"N{tag} d_{tag} g_{tag} s_{tag} b_{tag} {device['model']}"]
            names.append(tag)
    f_low, f_high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    vectors = " ".join(f"onoise_n{tag} onoise_n{tag}_1overf" for tag in names)
    small_signal = [f"print @n{tag}[{quantity}]" for tag in names for quantity in ("gm", "gds", "gmbs")]
    # The last argument of noise keeps each device's own contribution.
    lines += [".control",
              f"noise v(out) vin dec 1 {f_low:g} {f_high:g} 1",
              "setplot noise1",
              "set wr_singlescale",
              f"wrdata {data} {vectors}",
              "op"] + small_signal + ["echo noise done", ".endc", ".end", ""]
    return "\n".join(lines), names


def read_noise(path, names):
    """Total and flicker drain-current noise PSD (A^2/Hz) of every copy at every frequency."""
    try:
        rows = spicerun.read_wrdata(path)
    except (OSError, ValueError, spicerun.SimError) as error:
        raise IsfError(f"no noise data: {error}")
    if len(rows) != len(NOISE_FREQUENCIES) or any(len(r) != 1 + 2 * len(names) for r in rows):
        raise IsfError(f"{path}: {len(rows)} rows, not the noise analysis's {len(NOISE_FREQUENCIES)} frequencies")
    for row, f in zip(rows, NOISE_FREQUENCIES):
        if abs(row[0] / f - 1) > 1e-6:
            raise IsfError(f"{path}: frequency {row[0]} where {f} was expected")
    result = {}
    for k, tag in enumerate(names):
        total = [r[1 + 2 * k] ** 2 for r in rows]
        flicker = [r[2 + 2 * k] ** 2 for r in rows]
        result[tag] = (total, flicker)
    return result


def split_noise(total, flicker, frequencies=NOISE_FREQUENCIES, reference=FLICKER_REFERENCE):
    """White level, flicker PSD at the reference frequency and flicker exponent of one copy."""
    white = [t - f for t, f in zip(total, flicker)]
    if min(white) < 0 or min(total) <= 0:
        raise IsfError("flicker noise exceeds the total noise")
    level = sum(white) / len(white)
    if level > 0 and (max(white) - min(white)) > 0.2 * level:
        raise IsfError("the white part of the drain noise is not flat")
    if min(flicker) <= 0:
        return level, 0.0, 1.0
    f_low, f_high = frequencies[0], frequencies[-1]
    exponent = math.log(flicker[0] / flicker[-1]) / math.log(f_high / f_low)
    at_reference = flicker[0] * (f_low / reference) ** exponent
    return level, at_reference, exponent


def series_share(conductances, through, device, point):
    """Share of a series device's drain noise current that passes the device it feeds."""
    tag = f"{through}_{point:02d}"
    passing = sum(conductances[f"@n{tag}[{q}]"] for q in ("gm", "gds", "gmbs"))
    own = conductances[f"@n{device}_{point:02d}[gds]"]
    if passing < 0 or own <= 0:
        raise IsfError(f"conductances of {through} and {device} at bias point {point} are not physical")
    return passing / (passing + own)


def bias_points(times, waves, vdd, start, period, count=BIAS_POINTS):
    """Node voltages at count evenly spaced times over one cycle from start."""
    points = []
    for i in range(count):
        t = start + i * period / count
        k = next((k for k in range(1, len(times)) if times[k] >= t), None)
        if k is None:
            raise IsfError("bias point beyond the transient")
        share = (t - times[k - 1]) / (times[k] - times[k - 1])
        voltages = {"vdd": vdd, "vss": 0.0}
        for name in SAVED:
            if name.startswith("xdco."):
                wave = waves[name]
                voltages[name[5:]] = wave[k - 1] + share * (wave[k] - wave[k - 1])
        points.append((t, voltages))
    return points


# CYCLOSTATIONARY SUM

def cycle_averages(gamma, node_rises, noise, bias_times, period, node_of, grid=GRID):
    """Gamma_rms^2 S_w,max and Gamma_dc^2 S_f,max of each device, both over q_max^2.

    gamma[node] holds (phase, Gamma / q_max) samples of the node's ISF, the
    phase taken from the node's own last rising crossing before the cycle.
    noise[device] holds the white PSD and the flicker PSD at the reference
    frequency at each bias time. The noise modulating functions are
    alpha_w = sqrt(S_w(x) / S_w,max) and alpha_f = sqrt(S_f(x) / S_f,max), and
    the effective ISFs are Gamma alpha_w and Gamma alpha_f.
    """
    start = bias_times[0]
    result = {}
    for device, (white, flicker) in noise.items():
        node = node_of[device]
        rise = edges.last_before(node_rises[node], start + 1e-15)
        white_points = [(2 * math.pi * (t - start) / period, s) for t, s in zip(bias_times, white)]
        flicker_points = [(2 * math.pi * (t - start) / period, s) for t, s in zip(bias_times, flicker)]
        white_max, flicker_max = max(white), max(flicker)
        gamma_w, gamma_f = [], []
        for i in range(grid):
            t = start + i * period / grid
            x_time = 2 * math.pi * i / grid
            g = periodic_interpolate(gamma[node], 2 * math.pi * (t - rise) / period)
            alpha_w = (math.sqrt(max(periodic_interpolate(white_points, x_time), 0.0) / white_max)
                       if white_max > 0 else 0.0)
            alpha_f = (math.sqrt(max(periodic_interpolate(flicker_points, x_time), 0.0) / flicker_max)
                       if flicker_max > 0 else 0.0)
            gamma_w.append(g * alpha_w)
            gamma_f.append(g * alpha_f)
        gamma_rms_squared = sum(g * g for g in gamma_w) / grid
        gamma_dc = sum(gamma_f) / grid
        result[device] = (gamma_rms_squared * white_max, gamma_dc ** 2 * flicker_max)
    return result


def dco_phase_noise(contributions, exponents, frequency, reference=FLICKER_REFERENCE):
    """One-sided DCO phase noise S_phi (rad^2/Hz) at an offset frequency.

    S_phi(f) = sum over devices of [Gamma_rms^2 S_w,max + Gamma_dc^2 S_f,max(f)] / (q_max^2 (2 pi f)^2),
    with contributions holding both products over q_max^2 and S_f at the reference frequency.
    """
    omega = 2 * math.pi * frequency
    total = 0.0
    for device, (white, flicker) in contributions.items():
        total += (white + flicker * (reference / frequency) ** exponents[device]) / omega ** 2
    return total


# RUN

def measure(ctx, table, log=print):
    """ISF and device noise of the DCO at the code nearest 6 GHz; returns the phase noise model."""
    started = time.time()
    codes = nearest_code(table)
    period_estimate = blockfit.code_period(table, *codes) * 1e-12
    kicks = kick_schedule(period_estimate)
    runs = {}
    for name, sources in (("isf", True), ("isf_reference", False)):
        deck, stop = isf_deck(ctx, name, codes, period_estimate, kicks, sources)
        ctx.run(name, deck, end_time=stop)
        times, waves = read_waves(ctx.dir / f"{name}.dat")
        runs[name] = (times, waves, edge_trains(times, waves, ctx.vdd / 2))
    ctx.devices = max(ctx.devices, spicerun.count_devices(deck, (spicerun.ROOT / "spice" / "dco.sp").read_text()))
    times, waves, reference = runs["isf_reference"]

    # PERIOD AND PHASE STEPS
    kick_times = [k["time"] for k in kicks]
    period = dco.fitted_period([t for t in reference[("ckv", "rise")] if kick_times[0] <= t <= stop], least=8)
    delays = edge_delays(runs["isf"][2], reference, period)
    steps, spread = phase_steps(delays, kick_times, period, stop)
    rises = {node: reference[(f"xdco.{node}", "rise")] for node in RING_NODES}
    points = isf_points(kicks, steps, rises, period)

    # CHARGE SCALE
    # q_max = C_node VDD is taken as a third of the supply charge of one cycle. It
    # only scales Gamma for printing, because the phase noise uses Gamma / q_max.
    middle = (kick_times[0] + stop) / 2
    charge = -average_current(times, waves["supply"], middle - 2 * period, middle + 2 * period) * period
    q_max = charge / 3
    isf = [(x, g) for kick, (_, x, g) in zip(kicks, points) if "repeats" not in kick]
    linearity_ratio = linearity(kicks, points)

    # DEVICE NOISE
    devices = ring_devices(ctx.netlist.read_text())
    biases = bias_points(times, waves, ctx.vdd, middle, period)
    data = "isf_noise.dat"
    noise_text, names = noise_deck(ctx, devices, [v for _, v in biases], data)
    log_text = ctx.run("isf_noise", noise_text)
    if "noise done" not in log_text or re.search(r"^error", log_text, re.M | re.I):
        raise IsfError("the noise analysis did not finish, see isf_noise.log")
    ctx.devices = max(ctx.devices, len(names))
    spectra = read_noise(ctx.dir / data, names)
    conductances = spicerun.measures(log_text, [f"@n{tag}[{q}]" for tag in names for q in ("gm", "gds", "gmbs")])
    noise, exponents, node_of = {}, {}, {}
    for name in devices:
        parts = [split_noise(*spectra[f"{name.lower()}_{i:02d}"]) for i in range(len(biases))]
        if name in SERIES:
            through = SERIES[name].lower()
            shares = [series_share(conductances, through, name.lower(), i) for i in range(len(biases))]
            parts = [(w * a ** 2, f * a ** 2, e) for (w, f, e), a in zip(parts, shares)]
        noise[name] = ([p[0] for p in parts], [p[1] for p in parts])
        weights = [p[1] for p in parts]
        exponents[name] = (sum(p[1] * p[2] for p in parts) / sum(weights)) if sum(weights) > 0 else 1.0
        node_of[name] = RING_DEVICES[name]
    # The three nodes share one ISF. Their own samples alone give the check figure.
    bias_times = [t for t, _ in biases]
    shared = {node: isf for node in RING_NODES}
    own = {node: [(x, g) for k, (n, x, g) in zip(kicks, points) if n == node and "repeats" not in k]
           for node in RING_NODES}
    contributions = cycle_averages(shared, rises, noise, bias_times, period, node_of)
    by_node = cycle_averages(own, rises, noise, bias_times, period, node_of)
    node_check = 10 * math.log10(dco_phase_noise(by_node, exponents, 1e6)
                                 / dco_phase_noise(contributions, exponents, 1e6))

    gamma = [(x, g * q_max) for x, g in isf]
    gamma_rms, gamma_dc = moments(gamma)
    figures = dict(isf_frequency_ghz=1 / period / 1e9,
                   isf_gamma_rms=gamma_rms,
                   isf_gamma_dc=gamma_dc,
                   isf_gamma_max=max(abs(g) for _, g in gamma),
                   isf_kick_fraction=KICK_CHARGE / q_max,
                   isf_linearity=linearity_ratio,
                   isf_asymmetry=asymmetry([p for k, p in zip(kicks, points) if "repeats" not in k]),
                   isf_node_check_db=node_check,
                   isf_settle_spread_fs=spread * 1e15,
                   isf_kicks=len(kicks),
                   isf_seconds=time.time() - started)
    log(f"# ISF at codes {codes}: {figures['isf_frequency_ghz']:.4f} GHz, q_max {q_max * 1e15:.1f} fC, "
        f"linearity {figures['isf_linearity']:.4f}, asymmetry {figures['isf_asymmetry']:.3f}, "
        f"settled delays within {figures['isf_settle_spread_fs']:.2f} fs")
    return dict(codes=codes, period=period, q_max=q_max, isf=isf, points=points, contributions=contributions,
                exponents=exponents, figures=figures,
                phase_noise=lambda f: dco_phase_noise(contributions, exponents, f))


def average_current(times, values, start, stop):
    """Mean of a sampled current over [start, stop] (trapezoid)."""
    if stop <= start or times[0] > start or times[-1] < stop:
        raise IsfError("current window outside the waveform")
    total = 0.0
    for i in range(1, len(times)):
        t0, t1 = max(times[i - 1], start), min(times[i], stop)
        if t1 > t0:
            v0 = values[i - 1] + (values[i] - values[i - 1]) * (t0 - times[i - 1]) / (times[i] - times[i - 1])
            v1 = values[i - 1] + (values[i] - values[i - 1]) * (t1 - times[i - 1]) / (times[i] - times[i - 1])
            total += 0.5 * (v0 + v1) * (t1 - t0)
    return total / (stop - start)


def main():
    ctx = spicerun.Context("isf")
    table = blockfit.read_table(spicerun.ROOT / "tb" / "tables" / f"{ctx.corner}.txt")
    result = measure(ctx, table, log=lambda text: print(text, file=sys.stderr))
    for name, value in result["figures"].items():
        spicerun.figure("isf", name, value)
    spicerun.figure("isf", "pn_1mhz_dbc", 10 * math.log10(result["phase_noise"](1e6) / 2))
    spicerun.figure("isf", "sim_seconds", ctx.sim_seconds)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, ValueError) as failure:
        print(f"isf run failed: {failure}", file=sys.stderr)
        sys.exit(1)
