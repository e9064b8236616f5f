#!/usr/bin/env python3
"""TDC DNL under threshold mismatch, worst over fixed seeds."""

import argparse
import math
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import tdcmeas  # noqa: E402
from tdc import TAPS, initial_state, ic_lines, pulse_state, tap_state  # noqa: E402

SIGMA_VT = 0.020           # at one fin and minimum length
L_MIN = 20e-9
SEEDS = [11, 23, 37, 41, 53, 67, 79, 97, 101, 131, 149, 163, 179, 191, 211,
         223, 239, 251, 263, 277, 293, 307, 331, 347, 359, 373, 389, 401, 419, 431]
# Sweeps as (points, half-width): coarse and medium on the nominal TDC, then the
# seeds around the nominal flip. The drivers skew by up to 40 ps at ss.
COARSE = (8, 60e-12)
MEDIUM = (8, 8e-12)
FINE = (11, 6e-12)
CKV_HALF = 0.5 / 5.93e9
CHAIN_END = 1.0e-9         # both edges through 48 taps at ss with doubled wire loads
CYCLE = 420e-12            # one sweep point: an edge each way, each sampled by fref
REF_HIGH = 100e-12         # longer than the pulse takes to close at ss
# fref must stay low long enough for the pulse generator's delay line to reset,
# which takes about 80 ps at ss with doubled wire loads. With less, p opens late
# on alternate points and the flips move by several ps.
MAX_STEP = 2e-12
CLOSED = 0.1               # of vdd, where the pulse counts as closed
EARLY = 5e-12              # after the close, where the latches have begun to regenerate
SETTLED = 50e-12           # after the close, where every latch has decided
FIRST_EDGE = 110e-12       # first edge of the sweep on ev


# NETLIST

def parse_subckts(text):
    """Body lines of each subcircuit, comments and continuations resolved."""
    cells, name, ports, body = {}, None, None, []
    for line in tdcmeas._join(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, ports, body = words[1].lower(), words[2:], []
        elif words[0].lower() == ".ends":
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(words)
    return cells


def tap_devices(cells):
    """Devices of one tap as (name, drain, gate, source, bulk, model, params)."""
    ports, body = cells["tdc_tap"]
    devices = []
    for words in body:
        if words[0][0].lower() == "n":
            devices.append(words)
    if not 1 <= len(devices) <= 10:
        raise tdcmeas.MeasureError(f"{len(devices)} devices a tap, expected 1 to 10")
    return ports, devices


def pulse_lines(cells, table=None):
    """The TDC's devices and wire loads that touch no chain net: its pulse generator.

    With a table, each device carries its own offset.
    """
    chain = {"ckv", "ckvb", "d_in", "d_end"} | {f"d{i}" for i in range(TAPS)}
    lines = []
    for words in cells["tdc"][1]:
        kind = words[0][0].lower()
        nodes = words[1:5] if kind == "n" else words[1:3] if kind == "c" else None
        if nodes is not None and not chain & {n.lower() for n in nodes}:
            if kind == "n" and table is not None:
                words = words + [f"delvtrand={pulse_offset(table, words[0]):.5f}"]
            lines.append(" ".join(words))
    if not any(w.split()[1].lower() == "p" for w in lines if w[0].lower() == "n"):
        raise tdcmeas.MeasureError("no driver of p found in the tdc")
    return lines


def pulse_offset(table, name):
    if ("pulse", name.lower()) not in table:
        raise tdcmeas.MeasureError(f"no offset drawn for pulse device {name}")
    return table[("pulse", name.lower())]


def pulse_devices(cells):
    """Devices of the pulse generator, as pulse_lines finds them."""
    return [line.split() for line in pulse_lines(cells) if line[0].lower() == "n"]


def offsets(devices, seed, pulse=()):
    """DELVTRAND of every device of every tap, then of the pulse generator, from one seed."""
    draw = random.Random(seed)
    table = {}
    owners = [(i, words) for i in range(TAPS) for words in devices]
    owners += [("pulse", words) for words in pulse]
    for owner, words in owners:
        params = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
        fins = float(params.get("nfin", "1"))
        length = spice_number(params.get("l", "20n"))
        sigma = SIGMA_VT / math.sqrt(fins * length / L_MIN)
        table[(owner, words[0].lower())] = draw.gauss(0.0, sigma) if seed else 0.0
    return table


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise tdcmeas.MeasureError(f"bad number {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(match.group(1)) * scale[match.group(2).lower()[:1]]


def flat_tap(i, ports, devices, body, table, nets):
    """One tap written out flat, with its own offsets, nets mapped by nets."""
    lines = []
    local = lambda node: nets.get(node, f"tap{i}_{node}")
    for words in devices:
        name = words[0]
        nodes = " ".join(local(n.lower()) for n in words[1:5])
        rest = " ".join(words[5:])
        lines.append(f"{name}_{i} {nodes} {rest} delvtrand={table[(i, name.lower())]:.5f}")
    for words in body:
        if words[0][0].lower() == "c":
            lines.append(f"{words[0]}_{i} {local(words[1].lower())} {local(words[2].lower())} "
                         + " ".join(words[3:]))
    return lines


def chain_cell(cells, table):
    """The whole TDC, flat, as subcircuit tdc_seed with the ports of tdc."""
    ports, body = cells["tdc"]
    tap_ports, devices = tap_devices(cells)
    _, tap_body = cells["tdc_tap"]
    pulse = {words[0].lower() for words in pulse_devices(cells)}
    lines = [".subckt tdc_seed " + " ".join(ports)]
    for words in body:
        kind = words[0][0].lower()
        if words[0].lower() in pulse:
            lines.append(" ".join(words + [f"delvtrand={pulse_offset(table, words[0]):.5f}"]))
        elif kind == "x":
            i = int(re.fullmatch(r"xtap(\d+)", words[0].lower()).group(1))
            nets = dict(zip([p.lower() for p in tap_ports],
                            [w.lower() for w in words[1:1 + len(tap_ports)]]))
            lines += flat_tap(i, tap_ports, devices, tap_body, table, nets)
        else:
            lines.append(" ".join(words))
    lines.append(".ends tdc_seed")
    return "\n".join(lines)


def sweep_cell(cells, table):
    """Taps driven side by side, even taps from ev and odd taps from od, with the
    TDC's own pulse generator and its offsets.

    Each chain node keeps its next-stage load as a nominal dummy gate.
    """
    tap_ports, devices = tap_devices(cells)
    _, tap_body = cells["tdc_tap"]
    load = [w for w in cells["tdc"][1] if w[0][0].lower() == "n" and w[2].lower() == f"d{TAPS - 1}"]
    if len(load) != 2:
        raise tdcmeas.MeasureError("end-of-chain dummy load not found in tdc")
    lines = [".subckt tdc_sweep vdd vss ev od fref " + " ".join(f"t{i}" for i in range(TAPS))]
    lines += pulse_lines(cells, table)
    for i in range(TAPS):
        nets = {"vdd": "vdd", "vss": "vss", "a": "ev" if i % 2 == 0 else "od",
                "y": f"d{i}", "p": "p", "pb": "pb", "t": f"t{i}"}
        lines += flat_tap(i, tap_ports, devices, tap_body, table, nets)
        for words in load:
            lines.append(f"{words[0]}_{i} dummy{i} d{i} " + " ".join(words[3:]))
        lines.append(f"Cw_dummy{i} dummy{i} vss {{0.15f*wire_scale}}")
    lines.append(".ends tdc_sweep")
    return "\n".join(lines)


# DECKS

def sweep_state(prefix, vdd):
    """Rest state of the side-by-side taps with ev low and od high, fref low."""
    values = pulse_state(vdd)
    for i in range(TAPS):
        level = vdd if i % 2 == 0 else 0.0
        values.update({f"d{i}": level, f"t{i}": vdd - level, f"dummy{i}": vdd - level})
        values.update(tap_state(f"tap{i}_", level, vdd))
    return {f"{prefix}.{name}": v for name, v in values.items()}


def supplies():
    return "Vdd vdd 0 {vdd}\nVss vss 0 0\n"


def ref_driver(ctx, pwl):
    """ref_in through a source resistance into refbuf, as in the tdc bench."""
    return (f"Vref ref_src 0 PWL({pwl})\nRref ref_src ref_in 100\n"
            "Cref ref_in vss {0.15f*wire_scale}\nXrefbuf vdd vss ref_in fref refbuf\n"
            f".ic v(xrefbuf.a)={ctx.vdd:g} v(xrefbuf.b)=0 v(xrefbuf.c)={ctx.vdd:g} v(fref)=0\n")


def chain_deck(ctx, cell, data):
    """One ckv rise and fall through the chain half a ckv period apart, fref held low."""
    end = CHAIN_END
    chain = " ".join(f"v(xtdc.d{i})" for i in range(TAPS))
    start = {re.sub(r"\.xtap(\d+)\.", r".tap\1_", k): v
             for k, v in initial_state("xtdc", ctx.vdd).items()}
    return end, f"""TDC chain under mismatch
{ctx.includes()}
{cell}
{supplies()}
Vckv ckv_src 0 PWL(0 0 50p 0 65p {{vdd}} {50e-12 + CKV_HALF:.4g} {{vdd}} {65e-12 + CKV_HALF:.4g} 0)
Nck1 ckv_a ckv_src vss vss nmos_lvt l=20n nfin=3
Nck2 ckv_a ckv_src vdd vdd pmos_lvt l=20n nfin=3
Nck3 ckv ckv_a vss vss nmos_lvt l=20n nfin=6
Nck4 ckv ckv_a vdd vdd pmos_lvt l=20n nfin=6
Cckv_a ckv_a vss {{0.15f*wire_scale}}
Cckv ckv vss {{0.15f*wire_scale}}
Vfref fref_src 0 0
Rfref fref_src fref 100
Xtdc vdd vss ckv fref {" ".join(f"t{i}" for i in range(TAPS))} tdc_seed
{ic_lines(start)}
.ic v(ckv_a)={ctx.vdd:g} v(ckv)=0
.options method=trap reltol=1e-3
.tran 0.5p {end:.4g} 0 {MAX_STEP:.3g} uic
.control
set wr_singlescale
run
let tend = time[length(time)-1]
print tend
wrdata {data} v(ckv) {chain}
.endc
.end
"""


def sweep_deck(ctx, cell, data, lead, centres, sweep):
    """A cycle a point, each an edge on ev and od then back, each sampled by fref at a swept delay."""
    points, span = sweep
    source, ref = [(0.0, 0)], [(0.0, 0)]
    for k in range(points):
        for half, centre in enumerate(centres):
            edge = k * CYCLE + FIRST_EDGE + half * CYCLE / 2
            source += [(edge, half), (edge + 15e-12, 1 - half)]
            rise = edge + lead + centre - span + 2 * span * k / (points - 1)
            ref += [(rise, 0), (rise + 20e-12, 1), (rise + REF_HIGH, 1), (rise + REF_HIGH + 20e-12, 0)]
    for wave in (source, ref):
        if any(b[0] <= a[0] for a, b in zip(wave, wave[1:])):
            raise tdcmeas.MeasureError("sweep timing overlaps; widen CYCLE")
    end = points * CYCLE + FIRST_EDGE + 150e-12
    pwl = lambda wave, flip: " ".join(
        f"{t:.6g} {'{vdd}' if v != flip else '0'}" for t, v in wave)
    taps = " ".join(f"v(xs.d{i})" for i in range(TAPS))
    outs = " ".join(f"v(t{i})" for i in range(TAPS))
    start = sweep_state("xs", ctx.vdd)
    return end, f"""TDC flop offsets under mismatch
{ctx.includes()}
{cell}
{supplies()}
Vev ev_src 0 PWL({pwl(source, 0)})
Nev1 ev_b ev_src vss vss nmos_lvt l=20n nfin=4
Nev2 ev_b ev_src vdd vdd pmos_lvt l=20n nfin=4
Nev3 ev ev_b vss vss nmos_lvt l=44n nfin=56
Nev4 ev ev_b vdd vdd pmos_lvt l=44n nfin=56
Vod od_src 0 PWL({pwl(source, 1)})
Nod1 od_b od_src vss vss nmos_lvt l=20n nfin=4
Nod2 od_b od_src vdd vdd pmos_lvt l=20n nfin=4
Nod3 od od_b vss vss nmos_lvt l=44n nfin=56
Nod4 od od_b vdd vdd pmos_lvt l=44n nfin=56
Cev_b ev_b vss {{0.15f*wire_scale}}
Cod_b od_b vss {{0.15f*wire_scale}}
Cev ev vss {{0.15f*wire_scale}}
Cod od vss {{0.15f*wire_scale}}
{ref_driver(ctx, pwl(ref, 0))}
Xs vdd vss ev od fref {" ".join(f"t{i}" for i in range(TAPS))} tdc_sweep
{ic_lines(start)}
.ic v(ev_b)={ctx.vdd:g} v(ev)=0 v(od_b)=0 v(od)={ctx.vdd:g}
.options method=trap reltol=1e-3
.tran 0.5p {end:.4g} 0 {MAX_STEP:.3g} uic
.control
set wr_singlescale
run
let tend = time[length(time)-1]
print tend
wrdata {data} v(fref) v(xs.p) {taps} {outs}
.endc
.end
"""


# ANALYSIS

def columns(path, expected):
    rows = spicerun.read_wrdata(path)
    cols = [list(c) for c in zip(*rows)]
    if len(cols) != expected:
        raise tdcmeas.MeasureError(f"{path}: {len(cols)} columns, expected {expected}")
    return cols


def chain_times(ctx, cells, table, name):
    """Tap crossing times for one ckv rise (+1) and one fall (-1), from ckv's crossing."""
    data = ctx.dir / f"{name}.txt"
    data.unlink(missing_ok=True)
    end, text = chain_deck(ctx, chain_cell(cells, table), data)
    ctx.run(name, text, end_time=end)
    cols = columns(data, 2 + TAPS)
    edges = tdcmeas.edge_table(cols[0], cols[1], cols[2:], ctx.vdd / 2)
    result = {}
    for start, direction, row in edges:
        result.setdefault(direction, [t - start for t in row])
    if set(result) != {1, -1}:
        raise tdcmeas.MeasureError("chain run lacks a ckv rise or fall")
    return result, text


def sweep_flips(ctx, cells, table, name, lead, centres, sweep):
    """Flip offset of every latch, fref crossing minus tap crossing, for each direction of ev.

    The outputs are read just after the pulse closes, while they still show how
    far each latch was from its balance, and again once every latch has decided.
    """
    points, span = sweep
    data = ctx.dir / f"{name}.txt"
    data.unlink(missing_ok=True)
    end, text = sweep_deck(ctx, sweep_cell(cells, table), data, lead, centres, sweep)
    ctx.run(name, text, end_time=end)
    cols = columns(data, 3 + 2 * TAPS)
    times, fref, pulse = cols[0], cols[1], cols[2]
    taps, outs = cols[3:3 + TAPS], cols[3 + TAPS:]
    half = ctx.vdd / 2
    rises = [t for t, d in tdcmeas.crossings(times, fref, half) if d > 0]
    if len(rises) != 2 * points:
        raise tdcmeas.MeasureError(f"{len(rises)} fref rises, expected {2 * points}")
    closes = tdcmeas.pulse_closes(times, rises, pulse, CLOSED * ctx.vdd)
    flips = {1: [], -1: []}
    skew = []
    settled = 0
    for i in range(TAPS):
        # Drop crossings before the first edge on ev. The taps start near mid-rail,
        # so a tap can cross once while settling and shift every later index.
        cross = [c for c in tdcmeas.crossings(times, taps[i], half) if c[0] > FIRST_EDGE]
        if len(cross) < 2 * points:
            raise tdcmeas.MeasureError(f"tap {i} crossed {len(cross)} times")
        for half_cycle, direction in ((0, 1), (1, -1)):
            offsets, early, late = [], [], []
            for k in range(points):
                rise = rises[2 * k + half_cycle]
                close = closes[2 * k + half_cycle]
                offsets.append(rise - cross[2 * k + half_cycle][0])
                early.append(tdcmeas.value_at(times, outs[i], close + EARLY))
                late.append(tdcmeas.value_at(times, outs[i], close + SETTLED))
                skew.append(offsets[-1] - lead - centres[half_cycle]
                            - (2 * k / (points - 1) - 1) * span)
            order = sorted(range(points), key=lambda k: offsets[k])
            flip, taken = tdcmeas.flip_bracketed(
                [offsets[k] for k in order], [early[k] for k in order],
                [late[k] for k in order], half)
            flips[direction].append(flip)
            settled += taken
    return flips, sum(skew) / len(skew), text, settled


def thresholds(chain, flips):
    """FREF instants, from the ckv edge, at which each flop changes, for ckv rise and fall."""
    return {d: [chain[d][i] + flips[d][i] for i in range(TAPS)] for d in (1, -1)}


def polarity_offsets(flips):
    """Mean flip offset of flops whose tap falls, and of those whose tap rises."""
    falling = [flips[1][i] for i in range(0, TAPS, 2)] + [flips[-1][i] for i in range(1, TAPS, 2)]
    rising = [flips[1][i] for i in range(1, TAPS, 2)] + [flips[-1][i] for i in range(0, TAPS, 2)]
    return sum(falling) / len(falling), sum(rising) / len(rising)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=8, help="number of fixed seeds, at most 30")
    args = parser.parse_args(argv)
    if not 1 <= args.seeds <= len(SEEDS):
        raise SystemExit(f"--seeds must be 1 to {len(SEEDS)}")
    ctx = spicerun.Context("tdc_mismatch")
    cells = parse_subckts(ctx.netlist.read_text())
    if "tdc" not in cells or "tdc_tap" not in cells:
        raise tdcmeas.MeasureError("tdc or tdc_tap missing from the netlist")
    _, devices = tap_devices(cells)
    pulse = pulse_devices(cells)

    # NOMINAL FLIPS
    nominal = offsets(devices, 0, pulse)
    coarse, skew, _, _ = sweep_flips(ctx, cells, nominal, "nominal", 0.0, (0.0, 0.0), COARSE)
    falling, rising = polarity_offsets(coarse)
    centre = (falling + rising) / 2
    medium, skew, _, _ = sweep_flips(ctx, cells, nominal, "nominal_medium", -skew, (centre, centre),
                                  (MEDIUM[0], MEDIUM[1] + abs(falling - rising) / 2))
    falling, rising = polarity_offsets(medium)
    centre = (falling + rising) / 2
    fine = (FINE[0], FINE[1] + abs(falling - rising) / 2)
    spicerun.figure("tdc_mismatch", "flip_tap_fall_ps", falling * 1e12)
    spicerun.figure("tdc_mismatch", "flip_tap_rise_ps", rising * 1e12)

    # SEEDS
    # A latch taken at its settled change is good to half a sweep point (0.6 ps).
    worst, count, settled_flips = 0.0, 0, 0
    for seed in SEEDS[:args.seeds]:
        table = offsets(devices, seed, pulse)
        chain, chain_text = chain_times(ctx, cells, table, f"chain_{seed}")
        try:
            flips, _, sweep_text, settled = sweep_flips(ctx, cells, table, f"sweep_{seed}",
                                               -skew, (centre, centre), fine)
        except tdcmeas.MeasureError as error:
            # A seed whose pulse skew moves a latch past the fine sweep gets one sweep of
            # twice the span at the same spacing, so that its DNL is still measured.
            wide = (2 * fine[0] - 1, 2 * fine[1])
            print(f"seed {seed}: {error}; sweeping again over +-{wide[1] * 1e12:.1f} ps",
                  file=sys.stderr)
            flips, _, sweep_text, settled = sweep_flips(ctx, cells, table, f"sweep_{seed}_wide",
                                               -skew, (centre, centre), wide)
        edges = thresholds(chain, flips)
        seed_worst = max(tdcmeas.worst(tdcmeas.dnl(edges[d])) for d in (1, -1))
        settled_flips += settled
        print(f"seed {seed}: dnl {seed_worst:.3f} LSB, {settled} flips taken at the settled change",
              file=sys.stderr)
        worst = max(worst, seed_worst)
        count = max(count, tdcmeas.count_devices(ctx.netlist.read_text() + "\n" + chain_text, chain_text)
                    + tdcmeas.count_devices(ctx.netlist.read_text() + "\n" + sweep_text, sweep_text))

    spicerun.figure("tdc_mismatch", "dnl_lsb", worst)
    spicerun.figure("tdc_mismatch", "settled_flips", settled_flips)
    spicerun.figure("tdc_mismatch", "sweep_step_ps", 2 * fine[1] / (fine[0] - 1) * 1e12)
    spicerun.figure("tdc_mismatch", "seeds", args.seeds)
    spicerun.figure("tdc_mismatch", "devices", count)
    spicerun.figure("tdc_mismatch", "sim_seconds", ctx.sim_seconds)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, tdcmeas.MeasureError, StopIteration) as error:
        print(f"tdc_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
