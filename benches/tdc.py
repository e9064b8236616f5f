#!/usr/bin/env python3
"""TDC bench: tap step, chain span, input delays, output hold and the retimer boundary."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clocking  # noqa: E402
import spicerun  # noqa: E402
import tdcmeas  # noqa: E402

TAPS = 48
CKV_PERIOD = 1 / 5.93e9
CKV_DELAY = 50e-12
REF_RISE = 0.7e-9          # ref_in edge start; fref follows through refbuf
REF_HIGH = 2.0e-9
HOLD_EARLY = 0.3e-9        # after the fref rise, where the outputs must be settled
HOLD_LATE = 2.5e-9         # the latest read by the logic
SEARCH_EARLY = 60e-12      # sampling instant searched this far before the fref rise
SEARCH_LATE = 150e-12      # and this far after, since the pulse closes after the rise
SEARCH_STEP = 0.1e-12
SAMPLE_TOLERANCE = 0.1     # of a step; taps whose nodes cross this close may go either way
END = REF_RISE + HOLD_LATE + 0.15e-9
MAX_STEP = 2e-12

# Sampling instant: from one fref rise it is known only to within a tap, so
# further rises, each two ckv periods after the last and shifted within that
# bracket, split it into quarters
PHASE_RISES = 3
PHASE_HIGH = 150e-12       # longer than the pulse takes to close at ss
PHASE_READ = 200e-12       # after each rise, where the outputs have settled

# Retimer sweep: fref rises SWEEP_SPACING ckv periods apart, each high for half
# that, so the retimer sees every rise and ckr falls again before the next one
SWEEP_SPACING = 5
SWEEP_POINTS = 5           # fref rises a run, enough to close the bracket in the second run
SWEEP_RUNS = 3             # at most; the sweep stops once the bracket is narrow
SWEEP_FIRST = 3            # ckv rises before the first point, for the retimer to settle
SWEEP_HALF_SPAN = 12e-12   # first run, around the TDC's boundary
BRACKET_LIMIT = 1.2e-12


def source_blocks(ctx, ref_source=None, outputs=True):
    """Bench drivers for ckv and fref, and the loads on the TDC outputs."""
    refbuf = "refbuf" in ctx.netlist.read_text().lower()
    if ref_source is None:
        ref_source = (f"Vref ref_src 0 PULSE(0 {{vdd}} {REF_RISE:.4g} 30p 30p "
                      f"{REF_HIGH - 30e-12:.4g} 4n)")
    lines = [
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* CKV DRIVER",
        f"Vckv ckv_src 0 PULSE(0 {{vdd}} {CKV_DELAY:.4g} 15p 15p "
        f"{CKV_PERIOD / 2 - 15e-12:.5g} {CKV_PERIOD:.5g})",
        "Nck1 ckv_a ckv_src vss vss nmos_lvt l=20n nfin=3",
        "Nck2 ckv_a ckv_src vdd vdd pmos_lvt l=20n nfin=3",
        "Nck3 ckv ckv_a vss vss nmos_lvt l=20n nfin=6",
        "Nck4 ckv ckv_a vdd vdd pmos_lvt l=20n nfin=6",
        "Cckv_a ckv_a vss {0.15f*wire_scale}",
        "Cckv ckv vss {0.15f*wire_scale}",
        "",
        "* FREF DRIVER",
        ref_source,
        "Rref ref_src ref_in 100",
        "Cref ref_in vss {0.15f*wire_scale}",
    ]
    if refbuf:
        # Start refbuf at rest, so that fref does not pulse while its nodes settle
        lines += ["Xrefbuf vdd vss ref_in fref refbuf",
                  f".ic v(xrefbuf.a)={ctx.vdd:g} v(xrefbuf.b)=0 v(xrefbuf.c)={ctx.vdd:g} v(fref)=0"]
    else:
        lines += [
            "Nrf1 ref_a ref_in vss vss nmos_lvt l=20n nfin=2",
            "Nrf2 ref_a ref_in vdd vdd pmos_lvt l=20n nfin=2",
            "Nrf3 ref_b ref_a vss vss nmos_lvt l=20n nfin=6",
            "Nrf4 ref_b ref_a vdd vdd pmos_lvt l=20n nfin=6",
            "Nrf5 fref ref_b vss vss nmos_lvt l=20n nfin=24",
            "Nrf6 fref ref_b vdd vdd pmos_lvt l=20n nfin=32",
            "Cref_a ref_a vss {0.15f*wire_scale}",
            "Cref_b ref_b vss {0.15f*wire_scale}",
            "Cfref fref vss {0.15f*wire_scale}",
        ]
    if not outputs:
        return "\n".join(lines)

    # A one-fin inverter on each output stands for the input pin of the logic
    lines += ["", "* OUTPUT LOADS"]
    for i in range(TAPS):
        lines += [f"Nl{i}n tl{i} t{i} vss vss nmos_lvt l=20n nfin=1",
                  f"Nl{i}p tl{i} t{i} vdd vdd pmos_lvt l=20n nfin=1",
                  f"Cl{i} tl{i} vss {{0.15f*wire_scale}}"]
    return "\n".join(lines)


def initial_state(prefix, vdd, ckv_low=True):
    """Node voltages of the TDC at rest with ckv low and fref low.

    The benches start from this state (uic) rather than from a DC operating
    point, so every latch begins with the bit that the chain at rest would give.
    """
    values = {"ckvb": vdd if ckv_low else 0.0}
    values["d_in"] = vdd - values["ckvb"]
    values.update(pulse_state(vdd))
    level = values["d_in"]
    for i in range(TAPS):
        level = vdd - level
        values[f"d{i}"] = level
        values.update(tap_state(f"xtap{i}.", level, vdd))
    values["d_end"] = vdd - level
    return {f"{prefix}.{name}": v for name, v in values.items()}


def pulse_state(vdd):
    """Nodes of the pulse generator at rest with fref low."""
    return dict(fb=vdd, b2=0.0, b3=vdd, b4=0.0, x=vdd,
                u=vdd, un=0.0, v=0.0, vp=vdd, p=0.0, pb=vdd)


def tap_state(prefix, level, vdd):
    """Internal nodes of one tap whose chain node y rests at level."""
    return {f"{prefix}s1": vdd, f"{prefix}s2": 0.0, f"{prefix}tb": level}


def ic_lines(values):
    names = sorted(values)
    return "\n".join(".ic " + " ".join(f"v({n})={values[n]:.4g}" for n in names[k:k + 8])
                      for k in range(0, len(names), 8))


CKR_LOADS = """* CKR LOADS
Nr1n ckr1 ckr vss vss nmos_lvt l=20n nfin=1
Nr1p ckr1 ckr vdd vdd pmos_lvt l=20n nfin=1
Nr2n ckr2 ckr vss vss nmos_lvt l=20n nfin=1
Nr2p ckr2 ckr vdd vdd pmos_lvt l=20n nfin=1
Cr1 ckr1 vss {0.15f*wire_scale}
Cr2 ckr2 vss {0.15f*wire_scale}
Cr3 ckr vss {0.5f*wire_scale}"""


def deck(ctx, data, ref_source=None, end=END):
    outputs = " ".join(f"t{i}" for i in range(TAPS))
    chain = " ".join(f"v(xtdc.d{i})" for i in range(TAPS))
    probes = " ".join(f"v(t{i})" for i in range(TAPS))
    start = initial_state("xtdc", ctx.vdd)
    for i in range(TAPS):
        start[f"t{i}"] = ctx.vdd - start[f"xtdc.d{i}"]
        start[f"tl{i}"] = start[f"xtdc.d{i}"]
    return f"""TDC tap step and hold
{ctx.includes()}
{source_blocks(ctx, ref_source)}

* DEVICE UNDER TEST
Xtdc vdd vss ckv fref {outputs} tdc

* The retimer shares fref, as in the loop
Xretimer vdd vss fref ckv ckr retimer
{CKR_LOADS}

{ic_lines(start)}
.ic v(ckv_a)={ctx.vdd:g} v(ckv)=0
.options method=trap reltol=1e-3
.tran 0.5p {end:.4g} 0 {MAX_STEP:.3g} uic
.control
set wr_singlescale
run
let tend = time[length(time)-1]
print tend
wrdata {data} v(ckv) v(fref) {chain} {probes}
.endc
.end
"""


# SAMPLING PHASES

def phase_brackets(ctx, shifts, search, tolerance):
    """Sampling delay bracket, unexplained taps and output margins for fref rises shifted by shifts."""
    starts = [REF_RISE + 2 * (k - 1) * CKV_PERIOD + shift for k, shift in enumerate(shifts)]
    end = starts[-1] + 2 * CKV_PERIOD
    points = ["0 0"]
    for t in starts:
        points += [f"{t:.6e} 0", f"{t + 30e-12:.6e} {{vdd}}",
                   f"{t + 30e-12 + PHASE_HIGH:.6e} {{vdd}}", f"{t + 60e-12 + PHASE_HIGH:.6e} 0"]
    data = ctx.dir / "tdc_phases.txt"
    if data.exists():
        data.unlink()
    text = deck(ctx, data, "Vref ref_src 0 PWL(" + " ".join(points) + ")", end)
    ctx.run("tdc_phases", text, end_time=end)

    columns = [list(c) for c in zip(*spicerun.read_wrdata(data))]
    if len(columns) != 3 + 2 * TAPS:
        raise tdcmeas.MeasureError(f"{data}: {len(columns)} columns")
    times, fref = columns[0], columns[2]
    taps, outs = columns[3:3 + TAPS], columns[3 + TAPS:]
    half = ctx.vdd / 2
    rises = [t for t, d in tdcmeas.crossings(times, fref, half) if d > 0]
    if len(rises) != len(shifts):
        raise tdcmeas.MeasureError(f"{len(rises)} fref rises in the phase run, expected {len(shifts)}")
    found = []
    for k, rise in enumerate(rises):
        stop = rises[k + 1] - 10e-12 if k + 1 < len(rises) else times[-1]
        found.append(tdcmeas.sampling_bracket(times, taps, outs, rise, (rise + PHASE_READ, stop), half,
                                              search, tolerance))
    return found, text


# RETIMER SWEEP

def sweep_deck(ctx, data, starts, end):
    """refbuf, the TDC's fref input and the retimer, with ref_in rising at each of starts."""
    high = SWEEP_SPACING * CKV_PERIOD / 2
    points = ["0 0"]
    for t in starts:
        points += [f"{t:.6e} 0", f"{t + 30e-12:.6e} {{vdd}}",
                   f"{t + high:.6e} {{vdd}}", f"{t + high + 30e-12:.6e} 0"]
    ref_source = "Vref ref_src 0 PWL(" + " ".join(points) + ")"
    return f"""Retimer boundary
{ctx.includes()}
{source_blocks(ctx, ref_source, outputs=False)}

* TDC INPUTS
{clocking.fref_load("vdd")}
Nt1 tdc_ckvb ckv vss vss nmos_lvt l=20n nfin=1
Nt2 tdc_ckvb ckv vdd vdd pmos_lvt l=20n nfin=1
Ct1 tdc_ckvb vss {{0.15f*wire_scale}}

* DEVICE UNDER TEST
Xretimer vdd vss fref ckv ckr retimer
{CKR_LOADS}

.ic v(ckv_a)={ctx.vdd:g} v(ckv)=0
.options method=trap reltol=1e-3
.tran 0.5p {end:.4g} 0 {MAX_STEP:.3g} uic
.control
set wr_singlescale
run
let tend = time[length(time)-1]
print tend
wrdata {data} v(ckv) v(fref) v(ckr)
.endc
.end
"""


def sweep_run(ctx, name, phases, timing):
    """One run with a fref rise at each phase after a ckv rise, and the retimer's catches."""
    first_rise, fref_delay = timing
    starts = [first_rise + (SWEEP_FIRST + k * SWEEP_SPACING) * CKV_PERIOD + phase - fref_delay
              for k, phase in enumerate(phases)]
    end = starts[-1] + fref_delay + (SWEEP_SPACING - 0.5) * CKV_PERIOD
    data = ctx.dir / f"{name}.txt"
    if data.exists():
        data.unlink()
    text = sweep_deck(ctx, data, starts, end)
    ctx.run(name, text, end_time=end)

    columns = [list(c) for c in zip(*spicerun.read_wrdata(data))]
    if len(columns) != 4:
        raise tdcmeas.MeasureError(f"{data}: {len(columns)} columns")
    rises, samples = tdcmeas.retimer_samples(*columns, ctx.vdd / 2,
                                             first_rise + (SWEEP_FIRST - 1) * CKV_PERIOD)
    if len(samples) != len(phases):
        raise tdcmeas.MeasureError(f"{len(samples)} fref rises, expected {len(phases)}")
    return tdcmeas.boundary_bracket(rises, samples), text


def retimer_boundary(ctx, centre, timing):
    """The retimer's boundary, bracketed by runs of SWEEP_POINTS fref rises around centre."""
    phases = [centre - SWEEP_HALF_SPAN + 2 * SWEEP_HALF_SPAN * k / (SWEEP_POINTS - 1)
              for k in range(SWEEP_POINTS)]
    found = (-CKV_PERIOD, CKV_PERIOD)
    texts = []
    for run_index in range(SWEEP_RUNS):
        bracket, text = sweep_run(ctx, f"boundary_{run_index}", phases, timing)
        texts.append(text)
        found = tdcmeas.intersect(found, bracket)
        if found[1] - found[0] <= BRACKET_LIMIT:
            break
        phases = tdcmeas.bracket_points([found], SWEEP_POINTS)
    return found, texts


def main():
    ctx = spicerun.Context("tdc")
    data = ctx.dir / "tdc_waves.txt"
    if data.exists():
        data.unlink()
    text = deck(ctx, data)
    ctx.run("tdc", text, end_time=END)

    rows = spicerun.read_wrdata(data)
    columns = list(zip(*rows))
    if len(columns) != 3 + 2 * TAPS:
        raise tdcmeas.MeasureError(f"{data}: {len(columns)} columns")
    times = list(columns[0])
    ckv, fref = list(columns[1]), list(columns[2])
    taps = [list(c) for c in columns[3:3 + TAPS]]
    outs = [list(c) for c in columns[3 + TAPS:]]
    half = ctx.vdd / 2

    # TAP STEP
    edges = tdcmeas.edge_table(times, ckv, taps, half)
    stats = tdcmeas.step_stats(edges)
    rising = tdcmeas.step_stats([e for e in edges if e[1] > 0])
    falling = tdcmeas.step_stats([e for e in edges if e[1] < 0])

    # SAMPLING AND HOLD
    fref_edges = [t for t, d in tdcmeas.crossings(times, fref, half) if d > 0]
    if not fref_edges:
        raise tdcmeas.MeasureError("fref never rose")
    fref_rise = fref_edges[0]

    # Every output must sit near a rail from HOLD_EARLY to HOLD_LATE after the rise
    stop = fref_rise + min(HOLD_LATE, times[-1] - fref_rise)
    tolerance = SAMPLE_TOLERANCE * stats["step"]
    search = (SEARCH_EARLY, SEARCH_LATE, SEARCH_STEP)
    delay, wrong, margins = tdcmeas.sampling_bracket(times, taps, outs, fref_rise,
                                                     (fref_rise + HOLD_EARLY, stop), half, search, tolerance)
    mid_rail = sum(1 for m in margins if m < 0.3 * half)
    hold_errors = sum(1 for m in margins if m <= 0)

    # SAMPLING INSTANT
    shifts = tdcmeas.bracket_points([(0.0, delay[1] - delay[0])], PHASE_RISES)
    phases, phase_text = phase_brackets(ctx, shifts, search, tolerance)
    for bracket, phase_wrong, phase_margins in phases:
        delay = tdcmeas.intersect(delay, bracket)
        wrong = max(wrong, phase_wrong)
        mid_rail = max(mid_rail, sum(1 for m in phase_margins if m < 0.3 * half))
        hold_errors = max(hold_errors, sum(1 for m in phase_margins if m <= 0))

    spicerun.figure("tdc", "step_ps", stats["step"] * 1e12)
    spicerun.figure("tdc", "step_rise_ps", rising["step"] * 1e12)
    spicerun.figure("tdc", "step_fall_ps", falling["step"] * 1e12)
    spicerun.figure("tdc", "step_min_ps", stats["step_min"] * 1e12)
    spicerun.figure("tdc", "step_max_ps", stats["step_max"] * 1e12)
    spicerun.figure("tdc", "chain_ps", stats["chain"] * 1e12)
    spicerun.figure("tdc", "taps", TAPS)
    spicerun.figure("tdc", "ckv_to_tap0_ps", stats["head"] * 1e12)
    spicerun.figure("tdc", "fref_to_sample_ps", (delay[0] + delay[1]) / 2 * 1e12)
    spicerun.figure("tdc", "sample_mismatch", wrong)
    spicerun.figure("tdc", "sample_tolerance_ps", tolerance * 1e12)
    spicerun.figure("tdc", "hold_errors", hold_errors)
    spicerun.figure("tdc", "mid_rail_taps", mid_rail)
    spicerun.figure("tdc", "hold_margin_v", min(margins))

    # BOUNDARIES
    # The TDC's lies where a CKV rise reaches tap 0 at the sampling instant
    tdc_range = (stats["head"] - delay[1], stats["head"] - delay[0])
    ckv_rises = [t for t, d in tdcmeas.crossings(times, ckv, half) if d > 0]
    retimer_range, texts = retimer_boundary(ctx, sum(tdc_range) / 2,
                                            (ckv_rises[0], fref_rise - REF_RISE))
    found = tdcmeas.boundary_summary(tdc_range, retimer_range, stats["step"])
    spicerun.figure("tdc", "boundary_tdc_ps", found["tdc"] * 1e12)
    spicerun.figure("tdc", "boundary_retimer_ps", found["retimer"] * 1e12)
    spicerun.figure("tdc", "boundary_difference_taps", found["difference_taps"])
    spicerun.figure("tdc", "boundary_resolution_ps", found["resolution"] * 1e12)
    spicerun.figure("tdc", "boundary_points", len(texts) * SWEEP_POINTS)

    library = ctx.netlist.read_text()
    devices = [tdcmeas.count_devices(library, deck_text) for deck_text in [text, phase_text] + texts]
    spicerun.figure("tdc", "devices", max(devices))
    spicerun.figure("tdc", "sim_seconds", ctx.sim_seconds)
    return 1 if hold_errors or mid_rail or wrong else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, tdcmeas.MeasureError, StopIteration) as error:
        print(f"tdc: {error}", file=sys.stderr)
        sys.exit(1)
