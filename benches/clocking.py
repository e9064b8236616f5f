#!/usr/bin/env python3
"""Short transistor benches of refbuf, retimer, counter, outdiv and mondiv."""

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
REF_PERIOD = 4e-9
SWEEP_GHZ = 6.0
COUNTER_GHZ = (4.0, 6.0)
COUNTER_EDGES = 4
COUNTER_SEED = 11
BISECT_LIMIT = 1e-16  # s, far below the 0.1 ps grid, to reach the flop's balance point
FINE_STEP = 0.1e-12
FINE_POINTS = 5       # each side of the balance point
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


def fref_load():
    """The TDC's 48 sampling flops, 4 NMOS and 7 PMOS clock-gate fins each, and their route."""
    return """
Nl1 0 fref 0 0 nmos_lvt l=20n nfin=192
Nl2 vdrv fref vdrv vdrv pmos_lvt l=20n nfin=336
Cl1 fref 0 {8.4f*wire_scale}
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


# RETIMER SWEEP

def retimer_run(ctx, period, delay, tag):
    tref = 0.5e-9 + delay
    tend = tref + 2.7 * period + 150e-12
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
    vdd = ctx.vdd
    t_fref = edges.first_after(edges.crossings(time, fref, vdd / 2), 0.45e-9)
    swing = edges.first_excursion(time, ckr, vdd, 0.35e-9)
    t_ckr = edges.first_after(edges.crossings(time, ckr, vdd / 2), t_fref)
    falls = edges.crossings(time, ckv, vdd / 2, rising=False)
    t_fall = edges.last_before(falls, t_ckr)
    caught = sum(1 for t in falls if t_fref < t <= t_ckr)
    return dict(delay=delay, swing=swing, from_fall=t_ckr - t_fall,
                from_fref=t_ckr - t_fref, falls=caught,
                devices=deck_devices(ctx, deck, ["refbuf", "retimer"]))


def retimer_sweep(ctx):
    period = 1 / (SWEEP_GHZ * 1e9)
    # one point past a whole period, so a boundary near the wrap is still bracketed
    grid = [i * period / 6 for i in range(7)]
    with ThreadPoolExecutor(PARALLEL) as pool:
        coarse = list(pool.map(lambda p: retimer_run(ctx, period, p[1], f"c{p[0]}"),
                                enumerate(grid)))
    runs = list(coarse)

    # balance point: FREF moves from one CKV fall before CKR to two
    pairs = [(a, b) for a, b in zip(coarse, coarse[1:]) if a["falls"] == 1 and b["falls"] == 2]
    if len(pairs) != 1:
        raise MeasureError(f"retimer sweep found {len(pairs)} catch boundaries, expected 1")
    low, high = pairs[0][0]["delay"], pairs[0][1]["delay"]
    step = 0
    with ThreadPoolExecutor(PARALLEL) as pool:
        while high - low > BISECT_LIMIT:
            thirds = [low + (high - low) / 3, low + 2 * (high - low) / 3]
            results = list(pool.map(
                lambda p: retimer_run(ctx, period, p[1], f"b{step}_{p[0]}"), enumerate(thirds)))
            runs += results
            early = [r["delay"] for r in results if r["falls"] == 1]
            late = [r["delay"] for r in results if r["falls"] != 1]
            low = max([low] + early)
            high = min([high] + late)
            step += 1
    balance = (low + high) / 2

    offsets = [k * FINE_STEP for k in range(-FINE_POINTS, FINE_POINTS + 1) if k]
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs += list(pool.map(
            lambda p: retimer_run(ctx, period, balance + p[1], f"f{p[0]}"), enumerate(offsets)))
    return period, balance, runs


# COUNTER WITH THE REAL RETIMER

def ref_edges(period, seed):
    """Reference rises at the 4 ns grid, each moved by a seeded fraction of a CKV period."""
    rng = random.Random(seed)
    return [1e-9 + k * REF_PERIOD + rng.uniform(0, period) for k in range(COUNTER_EDGES)]


def ref_pwl(rises):
    points = [(0.0, 0.0)]
    for t in rises:
        points += [(t, 0.0), (t + 50e-12, None), (t + 2e-9, None), (t + 2.05e-9, 0.0)]
    text = " ".join(f"{t:.6e} {'{vdd}' if v is None else 0}" for t, v in points)
    return f"pwl({text})"


def counter_run(ctx, ghz):
    period = 1 / (ghz * 1e9)
    rises = ref_edges(period, COUNTER_SEED + int(ghz * 10))
    tend = rises[-1] + 2.4e-9
    start, stop = 1e-9, 1e-9 + (COUNTER_EDGES - 1) * REF_PERIOD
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
{control(tend, signals, data, power, COUNTER_STEP)}"""
    (ctx.dir / data).unlink(missing_ok=True)
    text = ctx.run(f"counter_{tag}", deck, end_time=tend)
    currents = spicerun.measures(text, ["i_rb", "i_rt", "i_cnt"])
    cols = columns(ctx, data, len(signals))
    time = cols[0]
    wave = dict(zip(["fref", "ckv", "ckr", "s0", "s1", "s2", "q2", "t0", "t1", "t2", "ckrd"],
                    cols[1:]))
    vdd = ctx.vdd
    result = measure_counter(time, wave, vdd, period)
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


def measure_counter(time, wave, vdd, period):
    half = vdd / 2
    fref_rises = [t for t in edges.crossings(time, wave["fref"], half) if t > 0.9e-9]
    ckr_rises = edges.crossings(time, wave["ckr"], half)
    ckr_falls = edges.crossings(time, wave["ckr"], half, rising=False)
    ckv_rises = edges.crossings(time, wave["ckv"], half)
    ckv_falls = edges.crossings(time, wave["ckv"], half, rising=False)
    sample_rises = edges.crossings(time, wave["ckrd"], half)
    if len(fref_rises) < 3:
        raise MeasureError("fewer than three FREF rises")
    ripple = [edges.crossings(time, wave[n], half, rising) for n in ("t0", "t1", "t2")
              for rising in (True, False)]
    ripple = sorted(t for train in ripple for t in train)
    bit_moves = sorted(t for n in ("s0", "s1", "s2") for rising in (True, False)
                       for t in edges.crossings(time, wave[n], half, rising))

    caught, sampled, late = [], [], 0
    setup, hold, valid, from_fall, from_fref = [], [], [], [], []
    for t_fref in fref_rises:
        t_ckr = edges.first_after(ckr_rises, t_fref)
        t_drop = edges.first_after(ckr_falls, t_ckr)
        t_launch = edges.last_before(ckv_falls, t_ckr)
        t_edge = edges.last_before(ckv_rises, t_launch)
        t_next = edges.first_after(ckv_rises, t_edge)
        t_sample = edges.first_after(sample_rises, t_ckr)
        caught.append(ckv_rises.index(t_edge))
        bits = [edges.level_bit(edges.sample(time, wave[n], t_drop), vdd) for n in ("s0", "s1", "s2")]
        sampled.append(None if None in bits else bits[0] + 2 * bits[1] + 4 * bits[2])
        settle = [t for t in ripple if t_edge < t < t_next]
        if not settle:
            raise MeasureError("no ripple after a caught edge")
        setup.append(t_sample - settle[-1])
        hold.append(edges.first_after(ripple, t_next) - t_sample)
        moves = [t for t in bit_moves if t_ckr < t < t_drop]
        if moves:
            valid.append(moves[-1] - t_ckr)
            if moves[-1] - t_ckr > period:
                late += 1
        from_fall.append(t_ckr - t_launch)
        from_fref.append(t_ckr - t_fref)
    if not valid:
        raise MeasureError("s never changed after a CKR rise")
    errors = edges.count_errors(caught, sampled) + late
    return dict(errors=errors, setup=min(setup), hold=min(hold), valid=max(valid),
                from_fall=max(from_fall), from_fref_min=min(from_fref),
                from_fref_max=max(from_fref), cycles=len(sampled))


# OUTPUT AND MONITOR DIVIDERS

def divider_run(ctx, ghz):
    period = 1 / (ghz * 1e9)
    t_off = 9e-9
    tend = 10.5e-9
    start = 0.5e-9
    stop = start + 48 * period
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


def main():
    ctx = spicerun.Context("clocking")
    count_blocks(ctx)

    with ThreadPoolExecutor(PARALLEL) as pool:
        counters = dict(zip(COUNTER_GHZ, pool.map(lambda g: counter_run(ctx, g), COUNTER_GHZ)))
    period, balance, runs = retimer_sweep(ctx)
    dividers = divider_run(ctx, 6.0)

    fast = counters[6.0]
    figure = lambda name, value: spicerun.figure("clocking", name, value)
    figure("refbuf_rise_ps", fast["fref_rise"] * 1e12)
    figure("refbuf_fall_ps", fast["fref_fall"] * 1e12)

    figure("retimer_points", len(runs))
    figure("retimer_min_step_fs", min(abs(a["delay"] - b["delay"]) for a in runs for b in runs
                                      if a is not b) * 1e15)
    figure("retimer_min_swing_pct", min(r["swing"] for r in runs) * 100)
    figure("retimer_max_delay_ps", max(r["from_fall"] for r in runs) * 1e12)
    figure("retimer_typ_delay_ps", runs[0]["from_fall"] * 1e12)
    figure("retimer_margin_ps", (period / 2 - max(r["from_fall"] for r in runs)) * 1e12)
    figure("retimer_fref_to_ckr_min_ps", min(r["from_fref"] for r in runs) * 1e12)
    figure("retimer_fref_to_ckr_max_ps", max(r["from_fref"] for r in runs) * 1e12)

    for ghz, result in counters.items():
        tag = f"{ghz:g}".replace(".", "p")
        figure(f"counter_errors_{tag}g", result["errors"])
        figure(f"counter_cycles_{tag}g", result["cycles"])
        figure(f"counter_setup_margin_{tag}g_ps", result["setup"] * 1e12)
        figure(f"counter_hold_margin_{tag}g_ps", result["hold"] * 1e12)
        figure(f"counter_s_valid_{tag}g_ps", result["valid"] * 1e12)
        figure(f"counter_q2_ratio_{tag}g", result["q2_ratio"])
        figure(f"retimer_ckv_fall_to_ckr_{tag}g_ps", result["from_fall"] * 1e12)
    figure("counter_errors", sum(r["errors"] for r in counters.values()))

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
    figure("devices", max([fast["devices"], dividers["devices"]] + [r["devices"] for r in runs]))
    figure("sim_seconds", ctx.sim_seconds)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, MeasureError) as error:
        print(f"clocking: {error}", file=sys.stderr)
        sys.exit(1)
