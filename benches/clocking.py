#!/usr/bin/env python3
"""Short transistor benches of refbuf, retimer, counter, outdiv and mondiv."""

import math
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import edges  # noqa: E402
from edges import MeasureError  # noqa: E402

BLOCK_DEVICES = {}
MAX_STEP = "1p"
COUNTER_STEP = "2p"
COUNTER_RUN_STEP = "3p"
REF_PERIOD = 4e-9
REF_HIGH = 1e-9       # s; CKR is high for as long, so the counter runs end sooner
FULL_SWING = 0.9      # of vdd, held by a CKR rise that counts

# The sweep runs at the overspeed guard's 6.4 GHz, where the master has the
# least time to resolve before the CKV fall
SWEEP_GHZ = 6.4
SWEEP_SETTLE = 0.3e-9
GRID_POINTS = 6
GRID_SPLITS = 2
BISECT_LIMIT = 1e-16  # s, far below the 0.1 ps grid, to reach the flop's balance point
FINE_STEP = 0.1e-12
FINE_POINTS = 2       # each side of the balance point

COUNTER_GHZ = (4.0, 6.0, 6.4)
COUNTER_EDGES = 3
COUNTER_SETTLE = 0.6e-9
COUNTER_SEED = 11
PARALLEL = 2


# SHARED DECK PARTS

def ckv_driver(period):
    """CKV from a 20 ps edged source through an inverter pair, loaded by the blocks not in the deck."""
    high = period / 2 - 20e-12
    return f"""
Vckv ckvsrc 0 pulse(0 {{vdd}} 0 20p 20p {high:.6e} {period:.6e})
Nd1 ck1 ckvsrc 0 0 nmos_lvt l=20n nfin=4
Nd2 ck1 ckvsrc vdrv vdrv pmos_lvt l=20n nfin=4
Nd3 ckv ck1 0 0 nmos_lvt l=20n nfin=8
Nd4 ckv ck1 vdrv vdrv pmos_lvt l=20n nfin=8
Cd1 ck1 0 {{0.15f*wire_scale}}
Cd2 ckv 0 {{1f*wire_scale}}
Nl3 0 ckv 0 0 nmos_lvt l=20n nfin=4
Nl4 vdrv ckv vdrv vdrv pmos_lvt l=20n nfin=4
"""


def fref_load(supply="vdrv"):
    """The TDC's fref input, the gates of its pulse generator."""
    return f"""
Nl1 0 fref 0 0 nmos_lvt l=20n nfin=10
Nl2 {supply} fref {supply} {supply} pmos_lvt l=20n nfin=4
"""


def inverter_load(name, net):
    """One minimum inverter, as a standard-cell input or a bridge would present."""
    return (f"N{name}n {name}o {net} 0 0 nmos_lvt l=20n nfin=1\n"
            f"N{name}p {name}o {net} vdrv vdrv pmos_lvt l=20n nfin=1\n"
            f"C{name} {name}o 0 {{0.15f*wire_scale}}\n")


def control(tend, signals, data, extra="", step=MAX_STEP):
    return f"""
.options method=trap
.control
tran 0.2p {tend:.6e} 0 {step} uic
set wr_singlescale
wrdata {data} {' '.join(signals)}
{extra}
let tend = time[length(time)-1]
print tend
.endc
.end
"""


def deck_devices(ctx, deck, blocks):
    return spicerun.count_devices(deck) + sum(BLOCK_DEVICES[b] for b in blocks)


def columns(ctx, data, count):
    rows = spicerun.read_wrdata(ctx.dir / data)
    if any(len(row) != count + 1 for row in rows):
        raise MeasureError(f"{data}: expected {count + 1} columns")
    return [[row[i] for row in rows] for i in range(count + 1)]


# CKR EDGE

def ckr_edge(time, ckv, ckr, vdd, start, stop, period):
    """The CKR rise launched after start: its delay from the CKV fall and the level it holds.

    The last rise before stop is taken, so a runt followed by a late edge reads
    the late edge. A rise that does not hold 90 % of vdd from half a CKV period
    after its crossing to one and a half periods after it reads as a delay up to
    stop, past any limit.
    """
    half = vdd / 2
    rises = [t for t in edges.crossings(time, ckr, half) if start < t < stop]
    if not rises:
        raise MeasureError(f"no CKR rise between {start:g} and {stop:g} s")
    t_ckr = rises[-1]
    t_fall = edges.last_before(edges.crossings(time, ckv, half, rising=False), t_ckr)
    window = [v for t, v in zip(time, ckr) if t_ckr + period / 2 <= t <= min(t_ckr + 1.5 * period, stop)]
    swing = min(window) / vdd if window else 0.0
    delay = t_ckr - t_fall if swing >= FULL_SWING else stop - t_fall
    return dict(ckr=t_ckr, fall=t_fall, delay=delay, swing=swing)


# RETIMER SWEEP

def retimer_run(ctx, period, delay, tag):
    tref = SWEEP_SETTLE + delay
    tend = tref + 2.2 * period + 150e-12
    data = f"retimer_{tag}.txt"
    deck = f"""* retimer sweep point
{ctx.includes()}
Vdrv vdrv 0 {{vdd}}
Vrb vrb 0 {{vdd}}
Vrt vrt 0 {{vdd}}
Vref refsrc 0 pulse(0 {{vdd}} {tref:.9e} 50p 50p 2n 4n)
Rref refsrc ref_in 200
Xrb vrb 0 ref_in fref refbuf
{fref_load()}
Xrt vrt 0 fref ckv ckr retimer
{ckv_driver(period)}
{inverter_load("c1", "ckr")}
{inverter_load("c2", "ckr")}
Cl5 ckr 0 {{0.5f*wire_scale}}
{control(tend, ["v(fref)", "v(ckv)", "v(ckr)"], data)}"""
    (ctx.dir / data).unlink(missing_ok=True)
    ctx.run(f"retimer_{tag}", deck, end_time=tend)
    time, fref, ckv, ckr = columns(ctx, data, 3)
    return dict(sweep_point(time, fref, ckv, ckr, ctx.vdd, period, SWEEP_SETTLE / 2), delay=delay,
                devices=deck_devices(ctx, deck, ["refbuf", "retimer"]))


def sweep_point(time, fref, ckv, ckr, vdd, period, start):
    """CKR after the first FREF rise past start, and how many CKV falls lie between the two."""
    t_fref = edges.first_after(edges.crossings(time, fref, vdd / 2), start)
    edge = ckr_edge(time, ckv, ckr, vdd, t_fref, time[-1], period)
    falls = edges.crossings(time, ckv, vdd / 2, rising=False)
    return dict(from_fall=edge["delay"], swing=edge["swing"], from_fref=edge["ckr"] - t_fref,
                falls=sum(1 for t in falls if t_fref < t <= edge["ckr"]))


def catch_pairs(points):
    """Neighbours on the grid, in FREF order, where FREF moves to one more CKV fall before CKR."""
    return [(a, b) for a, b in zip(points, points[1:]) if b["falls"] == a["falls"] + 1]


def retimer_sweep(ctx, ghz):
    period = 1 / (ghz * 1e9)
    run = lambda delay, tag: retimer_run(ctx, period, delay, tag)

    # Grid over a whole period and one point past it, so a boundary near the
    # wrap is still bracketed. A grid that misses the narrow side is halved.
    grid = [i * period / GRID_POINTS for i in range(GRID_POINTS + 1)]
    with ThreadPoolExecutor(PARALLEL) as pool:
        points = list(pool.map(lambda p: run(p[1], f"c{p[0]}"), enumerate(grid)))
    runs = list(points)
    for level in range(GRID_SPLITS):
        if catch_pairs(points):
            break
        middles = [(a["delay"] + b["delay"]) / 2 for a, b in zip(points, points[1:])]
        with ThreadPoolExecutor(PARALLEL) as pool:
            extra = list(pool.map(lambda p: run(p[1], f"g{level}_{p[0]}"), enumerate(middles)))
        runs += extra
        points = sorted(points + extra, key=lambda r: r["delay"])
    pairs = catch_pairs(points)
    if len(pairs) != 1:
        raise MeasureError(f"retimer sweep found {len(pairs)} catch boundaries, expected 1")

    # Bisection to the balance point, one run a step
    early, late = pairs[0]
    low, high = early["delay"], late["delay"]
    step = 0
    while high - low > BISECT_LIMIT:
        result = run((low + high) / 2, f"b{step}")
        runs.append(result)
        if result["falls"] == early["falls"]:
            low = result["delay"]
        elif result["falls"] == late["falls"]:
            high = result["delay"]
        else:
            raise MeasureError(f"bisection point {step} sits {result['falls']} falls from FREF")
        step += 1
    balance = (low + high) / 2

    offsets = [k * FINE_STEP for k in range(-FINE_POINTS, FINE_POINTS + 1) if k]
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs += list(pool.map(lambda p: run(balance + p[1], f"f{p[0]}"), enumerate(offsets)))
    return period, balance, runs


# COUNTER WITH THE REAL RETIMER

def ref_edges(period, seed):
    """Reference rises on the 4 ns grid, each moved by a seeded fraction of a CKV period."""
    rng = random.Random(seed)
    return [COUNTER_SETTLE + k * REF_PERIOD + rng.uniform(0, period) for k in range(COUNTER_EDGES)]


def ref_pwl(rises):
    points = [(0.0, 0.0)]
    for t in rises:
        points += [(t, 0.0), (t + 50e-12, None), (t + REF_HIGH, None), (t + REF_HIGH + 50e-12, 0.0)]
    text = " ".join(f"{t:.6e} {'{vdd}' if v is None else 0}" for t, v in points)
    return f"pwl({text})"


def counter_run(ctx, ghz):
    period = 1 / (ghz * 1e9)
    rises = ref_edges(period, COUNTER_SEED + int(ghz * 10))
    tend = rises[-1] + REF_HIGH + 0.4e-9
    start, stop = COUNTER_SETTLE, COUNTER_SETTLE + (COUNTER_EDGES - 1) * REF_PERIOD
    tag = f"{ghz:g}".replace(".", "p")
    data = f"counter_{tag}.txt"
    signals = ["v(fref)", "v(ckv)", "v(ckr)", "v(s0)", "v(s1)", "v(s2)", "v(q2)",
               "v(xcnt.t0)", "v(xcnt.t1)", "v(xcnt.t2)", "v(xcnt.ckrd)"]
    power = "\n".join(f"meas tran i_{name} avg i(v{name}) from={start:.6e} to={stop:.6e}"
                      for name in ("rb", "rt", "cnt"))
    deck = f"""* counter with retimer
{ctx.includes()}
Vdrv vdrv 0 {{vdd}}
Vrb vrb 0 {{vdd}}
Vrt vrt 0 {{vdd}}
Vcnt vcnt 0 {{vdd}}
Vref refsrc 0 {ref_pwl(rises)}
Rref refsrc ref_in 200
Xrb vrb 0 ref_in fref refbuf
{fref_load()}
Xrt vrt 0 fref ckv ckr retimer
Xcnt vcnt 0 ckv ckr s0 s1 s2 q2 counter
{ckv_driver(period)}
{inverter_load("c1", "ckr")}
Cl5 ckr 0 {{0.5f*wire_scale}}
{inverter_load("b0", "s0")}
{inverter_load("b1", "s1")}
{inverter_load("b2", "s2")}
{inverter_load("u2", "q2")}
{control(tend, signals, data, power, COUNTER_RUN_STEP)}"""
    (ctx.dir / data).unlink(missing_ok=True)
    text = ctx.run(f"counter_{tag}", deck, end_time=tend)
    currents = spicerun.measures(text, ["i_rb", "i_rt", "i_cnt"])
    cols = columns(ctx, data, len(signals))
    time = cols[0]
    wave = dict(zip(["fref", "ckv", "ckr", "s0", "s1", "s2", "q2", "t0", "t1", "t2", "ckrd"],
                    cols[1:]))
    vdd = ctx.vdd
    result = measure_counter(time, wave, vdd, period, start)
    result.update(
        power_refbuf=-currents["i_rb"] * vdd, power_retimer=-currents["i_rt"] * vdd,
        power_counter=-currents["i_cnt"] * vdd,
        fref_rise=max(edges.transition_times(time, wave["fref"], vdd, rising=True)),
        fref_fall=max(edges.transition_times(time, wave["fref"], vdd, rising=False)),
        q2_ratio=edges.division_ratio(
            [t for t in edges.crossings(time, wave["ckv"], vdd / 2) if t > start],
            [t for t in edges.crossings(time, wave["q2"], vdd / 2) if t > start]),
        devices=deck_devices(ctx, deck, ["refbuf", "retimer", "counter"]))
    return result


def ripple_cycles(time, wave, vdd, period, start):
    """For every CKV rise after start with a whole period left in the record, the first
    and last ripple edge after it and how many of the three bits moved."""
    half = vdd / 2
    moves = {n: sorted(edges.crossings(time, wave[n], half) + edges.crossings(time, wave[n], half, False))
             for n in ("t0", "t1", "t2")}
    cycles = []
    for rise in edges.crossings(time, wave["ckv"], half):
        if rise < start or rise + period > time[-1]:
            continue
        inside = {n: [t for t in train if rise < t < rise + period] for n, train in moves.items()}
        if not inside["t0"]:
            raise MeasureError(f"bit 0 did not move after the CKV rise at {rise:g} s")
        every = [t for train in inside.values() for t in train]
        cycles.append(dict(rise=rise, first=min(every) - rise, last=max(every) - rise,
                           bits=sum(1 for train in inside.values() if train)))
    if not cycles:
        raise MeasureError("no whole CKV cycle in the record")
    return cycles


def measure_counter(time, wave, vdd, period, start):
    """Count errors, sample edges and the worst ripple of a counter run.

    Each FREF rise is followed to the CKR rise it causes, the CKV rise that CKR
    caught, the counter's own sample edge (ckrd) and the s bits at the CKR fall,
    where the logic takes them.
    """
    half = vdd / 2
    fref_rises = [t for t in edges.crossings(time, wave["fref"], half) if t > start - 0.1e-9]
    fref_falls = edges.crossings(time, wave["fref"], half, rising=False)
    ckr_falls = edges.crossings(time, wave["ckr"], half, rising=False)
    ckv_rises = edges.crossings(time, wave["ckv"], half)
    sample_rises = edges.crossings(time, wave["ckrd"], half)
    if len(fref_rises) < 3:
        raise MeasureError("fewer than three FREF rises")
    cycles = ripple_cycles(time, wave, vdd, period, start)
    bit_moves = sorted(t for n in ("s0", "s1", "s2") for rising in (True, False)
                       for t in edges.crossings(time, wave[n], half, rising))

    caught, sampled, samples, valid, late = [], [], [], [], 0
    for t_fref in fref_rises:
        edge = ckr_edge(time, wave["ckv"], wave["ckr"], vdd, t_fref,
                        edges.first_after(fref_falls, t_fref), period)
        t_drop = edges.first_after(ckr_falls, edge["ckr"])
        t_edge = edges.last_before(ckv_rises, edge["fall"])
        caught.append(ckv_rises.index(t_edge))
        bits = [edges.level_bit(edges.sample(time, wave[n], t_drop), vdd) for n in ("s0", "s1", "s2")]
        sampled.append(None if None in bits else bits[0] + 2 * bits[1] + 4 * bits[2])
        samples.append(dict(edge, rise=t_edge,
                            next=edges.first_after(ckv_rises, t_edge),
                            sample=edges.first_after(sample_rises, edge["ckr"])))
        moves = [t for t in bit_moves if edge["ckr"] < t < t_drop]
        if moves:
            valid.append(moves[-1] - edge["ckr"])
            if moves[-1] - edge["ckr"] > period:
                late += 1
    if not valid:
        raise MeasureError("s never changed after a CKR rise")
    if not any(c["bits"] == 3 for c in cycles):
        raise MeasureError("no three-bit ripple in the record")
    return dict(errors=edges.count_errors(caught, sampled) + late, cycles=len(sampled),
                samples=samples, valid=max(valid),
                settle=max(c["last"] for c in cycles), first=min(c["first"] for c in cycles),
                three_bit=sum(1 for c in cycles if c["bits"] == 3),
                from_fall=max(s["delay"] for s in samples),
                swing=min(s["swing"] for s in samples))


def counter_margins(result, delay_min, delay_max):
    """Least setup and hold of the counter's sample edge against its ripple.

    Setup runs from the slowest ripple seen in any CKV cycle, placed after the
    caught rise, to the sample edge. Hold runs from the sample edge to the
    fastest first ripple edge after the next rise. Each sample edge is also moved
    to where the swept CKR delays (delay_min, delay_max) would put it, so a CKR
    made late by FREF near the balance point counts against hold.
    """
    setup, hold = [], []
    for s in result["samples"]:
        lag = s["sample"] - s["ckr"]
        earliest = min(s["sample"], s["fall"] + delay_min + lag)
        latest = max(s["sample"], s["fall"] + delay_max + lag)
        setup.append(earliest - (s["rise"] + result["settle"]))
        hold.append(s["next"] + result["first"] - latest)
    if not setup:
        raise MeasureError("no sample edge")
    return min(setup), min(hold)


# OUTPUT AND MONITOR DIVIDERS

def divider_run(ctx, ghz):
    period = 1 / (ghz * 1e9)
    start = 0.5e-9
    stop = start + 32 * period      # two MON periods
    t_off = stop + 0.4e-9
    tend = t_off + 1.3e-9
    data = "dividers.txt"
    signals = ["v(ckv)", "v(clkout)", "v(mon)"]
    power = "\n".join(f"meas tran i_{name} avg i(v{name}) from={start:.6e} to={stop:.6e}"
                      for name in ("od", "md"))
    deck = f"""* output and monitor dividers
{ctx.includes()}
Vdrv vdrv 0 {{vdd}}
Vod vod 0 {{vdd}}
Vmd vmd 0 {{vdd}}
Ven ensrc 0 pwl(0 0 0.1n 0 0.13n {{vdd}} {t_off:.6e} {{vdd}} {t_off + 30e-12:.6e} 0)
Ren ensrc en 1k
Cen en 0 {{0.3f*wire_scale}}
Xod vod 0 ckv en clkout outdiv
Cout clkout 0 50f
Xmd vmd 0 clkout en mon mondiv
{ckv_driver(period)}
{inverter_load("m1", "mon")}
{control(tend, signals, data, power)}"""
    (ctx.dir / data).unlink(missing_ok=True)
    text = ctx.run("dividers", deck, end_time=tend)
    currents = spicerun.measures(text, ["i_od", "i_md"])
    time, ckv, clkout, mon = columns(ctx, data, 3)
    vdd, half = ctx.vdd, ctx.vdd / 2
    window = lambda train, a, b: [t for t in train if a <= t <= b]
    ckv_r = edges.crossings(time, ckv, half)
    out_r = window(edges.crossings(time, clkout, half), 0.3e-9, t_off)
    mon_r = window(edges.crossings(time, mon, half), 0.3e-9, t_off)
    settle = t_off + 0.3e-9
    stopped = (len(window(edges.crossings(time, clkout, half), settle, tend))
               + len(window(edges.crossings(time, clkout, half, False), settle, tend))
               + len(window(edges.crossings(time, mon, half), settle, tend))
               + len(window(edges.crossings(time, mon, half, False), settle, tend)))
    rises = edges.transition_times(time, clkout, vdd)
    return dict(outdiv_ratio=edges.division_ratio(ckv_r, out_r),
                mondiv_ratio=edges.division_ratio(out_r, mon_r),
                stop_edges=stopped, clkout_rise=max(rises),
                power_outdiv=-currents["i_od"] * vdd, power_mondiv=-currents["i_md"] * vdd,
                devices=deck_devices(ctx, deck, ["outdiv", "mondiv"]))


# MAIN

def count_blocks(ctx):
    text = ctx.netlist.read_text()
    for block in ("refbuf", "retimer", "counter", "outdiv", "mondiv"):
        body = text.split(f".subckt {block} ", 1)
        if len(body) != 2:
            raise MeasureError(f"{block} missing from the netlist")
        BLOCK_DEVICES[block] = spicerun.count_devices(body[1].split(".ends", 1)[0])


def worst(values, pick=max):
    """The worst of a list of figures; an empty list or one that is not finite raises."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no figure to take the worst of, or one that is not finite")
    return pick(values)


def main():
    ctx = spicerun.Context("clocking")
    count_blocks(ctx)

    with ThreadPoolExecutor(PARALLEL) as pool:
        counters = dict(zip(COUNTER_GHZ, pool.map(lambda g: counter_run(ctx, g), COUNTER_GHZ)))
    period, balance, runs = retimer_sweep(ctx, SWEEP_GHZ)
    dividers = divider_run(ctx, 6.0)

    figure = lambda name, value: spicerun.figure("clocking", name, value)
    sweep_delays = [r["from_fall"] for r in runs]
    delays = sweep_delays + [c["from_fall"] for c in counters.values()]
    figure("ckr_delay_worst_ps", worst(delays) * 1e12)
    figure("ckr_delay_least_ps", worst(delays, min) * 1e12)
    figure("ckr_swing_min", worst([r["swing"] for r in runs] + [c["swing"] for c in counters.values()], min))

    figure("retimer_sweep_ghz", SWEEP_GHZ)
    figure("retimer_points", len(runs))
    figure("retimer_min_step_fs", min(abs(a["delay"] - b["delay"]) for a in runs for b in runs
                                      if a is not b) * 1e15)
    figure("retimer_typ_delay_ps", runs[0]["from_fall"] * 1e12)
    figure("retimer_margin_ps", (period / 2 - worst(sweep_delays)) * 1e12)
    figure("retimer_fref_to_ckr_min_ps", min(r["from_fref"] for r in runs) * 1e12)
    figure("retimer_fref_to_ckr_max_ps", max(r["from_fref"] for r in runs) * 1e12)

    setups, holds = [], []
    for ghz, result in counters.items():
        tag = f"{ghz:g}".replace(".", "p")
        setup, hold = counter_margins(result, worst(sweep_delays, min), worst(sweep_delays))
        setups.append(setup)
        holds.append(hold)
        figure(f"counter_errors_{tag}g", result["errors"])
        figure(f"counter_cycles_{tag}g", result["cycles"])
        figure(f"counter_three_bit_ripples_{tag}g", result["three_bit"])
        figure(f"counter_ripple_max_{tag}g_ps", result["settle"] * 1e12)
        figure(f"counter_ripple_first_{tag}g_ps", result["first"] * 1e12)
        figure(f"counter_setup_margin_{tag}g_ps", setup * 1e12)
        figure(f"counter_hold_margin_{tag}g_ps", hold * 1e12)
        figure(f"counter_s_valid_{tag}g_ps", result["valid"] * 1e12)
        figure(f"counter_q2_ratio_{tag}g", result["q2_ratio"])
        figure(f"ckr_delay_{tag}g_ps", result["from_fall"] * 1e12)
    figure("counter_errors", sum(r["errors"] for r in counters.values()))
    figure("counter_setup_margin_ps", worst(setups, min) * 1e12)
    figure("counter_hold_margin_ps", worst(holds, min) * 1e12)
    figure("counter_margin_min_ps", worst(setups + holds, min) * 1e12)

    fast = counters[6.0]
    figure("refbuf_rise_ps", fast["fref_rise"] * 1e12)
    figure("refbuf_fall_ps", fast["fref_fall"] * 1e12)
    figure("outdiv_ratio", dividers["outdiv_ratio"])
    figure("mondiv_ratio", dividers["mondiv_ratio"])
    figure("divider_stop_edges", dividers["stop_edges"])
    figure("clkout_rise_ps", dividers["clkout_rise"] * 1e12)

    figure("power_refbuf_uw", fast["power_refbuf"] * 1e6)
    figure("power_retimer_uw", fast["power_retimer"] * 1e6)
    figure("power_counter_uw", fast["power_counter"] * 1e6)
    figure("power_outdiv_uw", dividers["power_outdiv"] * 1e6)
    figure("power_mondiv_uw", dividers["power_mondiv"] * 1e6)

    for block, count in BLOCK_DEVICES.items():
        figure(f"devices_{block}", count)
    figure("devices", max([c["devices"] for c in counters.values()] + [dividers["devices"]]
                          + [r["devices"] for r in runs]))
    figure("sim_seconds", ctx.sim_seconds)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, MeasureError) as error:
        print(f"clocking: {error}", file=sys.stderr)
        sys.exit(1)
