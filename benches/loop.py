import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402
import tdc  # noqa: E402
import tdcmeas  # noqa: E402

F_REF = 250e6
FCW = 23 + 93 / 128
TAPS = 48
START_PHASE_UI = 0.3
REFERENCE_CYCLES = 32
LEAST_LOOP_CYCLES = 24
SETTLED_CYCLES = 8
MAX_DEVICES = 900
MAX_STEP = "3p"
PRESET_SETTLE = 0.2e-9
FIRST_FREF = 0.5e-9
REFINE_SETTLE = 3e-9
REFINE_WINDOW = 5e-9


def build_cosim(ctx, preset):
    """Compile the logic with this run's preset into a d_cosim library."""
    work = ctx.dir / "cosim"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    lines = [f"localparam {kind} {name} = {value};\n" for name, (kind, value) in preset.items()]
    (work / "preset.svh").write_text("".join(lines))
    script = spicerun.ROOT / "tb" / "cosim" / "build_cosim.sh"
    proc = subprocess.run(["bash", str(script), str(work / "preset.svh"), str(work)],
                          capture_output=True, text=True, timeout=900)
    library = work / "notoru_cosim.so"
    if proc.returncode != 0 or not library.exists():
        raise spicerun.SimError(f"cosim build failed: {proc.stdout[-400:]} {proc.stderr[-400:]}")
    return library


def tap_delay(ctx):
    """Mean TDC tap delay at the corner, from one short run of the TDC bench's deck."""
    data = ctx.dir / "tdc_waves.txt"
    if data.exists():
        data.unlink()
    ctx.run("tdc", tdc.deck(ctx, data), end_time=tdc.END)
    columns = list(zip(*spicerun.read_wrdata(data)))
    times, ckv = list(columns[0]), list(columns[1])
    taps = [list(c) for c in columns[3:3 + tdc.TAPS]]
    edges = tdcmeas.edge_table(times, ckv, taps, ctx.vdd / 2)
    return tdcmeas.step_stats(edges)["step"]


def preset_values(point, integrator, tap_seconds, start_phase):
    """The logic's preset in natural units: codes, integrator, T_V, fine gain, start phase."""
    period = 1 / (FCW * F_REF)
    return {
        "FCW": ("real", f"{FCW!r}"),
        "PRESET_COARSE": ("int", point["coarse"]),
        "PRESET_MEDIUM": ("int", point["medium"]),
        "PRESET_FINE": ("int", round(integrator)),
        "PRESET_INTEGRATOR": ("real", f"{integrator:.4f}"),
        "PRESET_TV": ("real", f"{period / tap_seconds:.6f}"),
        "PRESET_FINE_GAIN": ("real", f"{F_REF / point['fine_lsb_hz']:.6f}"),
        "PRESET_PHASE": ("real", f"{start_phase!r}"),
    }


BANKS = (("c", 6), ("m", 7), ("f", 7))


def analog_part(ctx):
    """Supplies, reference, reset and the whole analog top with its loads."""
    top_banks = " ".join(f"{k}{i}" for k, n in BANKS for i in range(n))
    top_taps = " ".join(f"t{i}" for i in range(TAPS))
    return f"""{ctx.includes()}
.options method=trap reltol=1e-3
Vdd vdd 0 {{vdd}}

* REFERENCE
Vref ref_source 0 pulse(0 {{vdd}} {FIRST_FREF * 1e9:g}n 50p 50p 1.95n 4n)
Rref ref_source ref_in 200
Cref ref_in 0 {{0.15f*wire_scale}}

* ANALOG
Xtop vdd 0 ref_in dco_en dco_en dco_en {top_banks}
+ fref ckr ckv s0 s1 s2 q2 clkout mon
+ {top_taps} notoru_top
Cclkout clkout 0 50f
"""


def refine_deck(ctx, point, stop):
    """The loop deck with the logic replaced by the preset words held constant."""
    sources = [f"Ven dco_en 0 {{vdd}}"]
    for bank, width in BANKS:
        code = point[{"c": "coarse", "m": "medium", "f": "fine"}[bank]]
        for bit in range(width):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            sources.append(f"V{bank}{bit} {bank}{bit} 0 {level}")
    source_lines = "\n".join(sources)
    return f"""Notoru loop deck with the preset words held, at {ctx.corner}
{analog_part(ctx)}
* PRESET WORDS
{source_lines}

.tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP} uic
.control
run
let tend = time[length(time)-1]
print tend
wrdata refine_edges v(ckv)
.endc
.end
"""


def refine_point(ctx, point, target):
    """Frequency of the preset words inside the loop deck, with its loads and time step, and
    the fractional fine word (the integrator) that puts the DCO on target."""
    stop = REFINE_SETTLE + REFINE_WINDOW
    ctx.run("refine", refine_deck(ctx, point, stop), end_time=stop, timeout=1800)
    rows = spicerun.read_wrdata(ctx.dir / "refine_edges")
    edges = [t for t in phase.rising_edges([r[0] for r in rows], [r[1] for r in rows], ctx.vdd / 2)
             if t >= REFINE_SETTLE]
    if len(edges) < 10:
        raise spicerun.SimError(f"only {len(edges)} CKV edges in the refinement window")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    integrator = point["fine"] + (frequency - target) / point["fine_lsb_hz"]
    if not 8 <= integrator <= 119:
        raise spicerun.SimError(f"the loaded DCO needs fine word {integrator:.1f}, off the fit")
    return frequency, integrator


def deck(ctx, library, stop):
    taps = " ".join(f"t{i}" for i in reversed(range(TAPS)))
    digital_taps = " ".join(f"dt{i}" for i in reversed(range(TAPS)))
    banks = ("c5 c4 c3 c2 c1 c0 m6 m5 m4 m3 m2 m1 m0 f6 f5 f4 f3 f2 f1 f0")
    digital_banks = " ".join("d" + b for b in banks.split())
    phase_bits = " ".join(f"dphase{i}" for i in reversed(range(12)))
    return f"""Notoru whole-transistor loop at {ctx.corner}
{analog_part(ctx)}
* RESET
Vreset reset_n 0 pwl(0 {{vdd}} 20p {{vdd}} 40p 0 1n 0 1.02n {{vdd}})

* LOGIC
Ain [reset_n fref ckr q2 mon s2 s1 s0 {taps}]
+ [dreset_n dfref dckr dq2 dmon ds2 ds1 ds0 {digital_taps}] to_logic
.model to_logic adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1p fall_delay=1p)
Alogic [dreset_n dfref dckr dq2 dmon ds2 ds1 ds0 {digital_taps}]
+ [{phase_bits} dlocked ddco_en {digital_banks}] logic
.model logic d_cosim(simulation="{library}" delay=100p)
Aout [dlocked ddco_en {digital_banks}] [locked dco_en {banks}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)

.tran 1p {stop} 0 {MAX_STEP} uic
.control
run
let tend = time[length(time)-1]
print tend
wrdata loop_edges v(fref) v(ckv) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
.endc
.end
"""


def edges_from(ctx, threshold):
    """FREF and CKV rises, and the time at which the preset coarse word reached the DCO."""
    rows = spicerun.read_wrdata(ctx.dir / "loop_edges")
    times = [r[0] for r in rows]
    fref = phase.rising_edges(times, [r[1] for r in rows], threshold)
    ckv = phase.rising_edges(times, [r[3] for r in rows], threshold)
    # The word is all ones while reset is held; the preset is the first change after that.
    preset_at = None
    in_reset = False
    for r in rows:
        coarse = [r[5 + 2 * bit] > threshold for bit in range(6)]
        if all(coarse):
            in_reset = True
        elif in_reset:
            preset_at = r[0]
            break
    if preset_at is None:
        raise spicerun.SimError("the coarse word never left its reset value")
    return fref, ckv, preset_at


def main():
    ctx = spicerun.Context("loop")
    if ctx.corner != "tt":
        # The whole-transistor settle is fitted at the typical corner only so far.
        raise spicerun.SimError(f"the transistor loop is not yet fitted at {ctx.corner}; "
                                "only tt is built")
    start = time.time()
    print(f"loop bench at {ctx.corner}, FCW = {FCW:.6f}")

    # LOCK POINT FIT
    target = FCW * F_REF
    point = dco.lock_point(ctx, target)
    step = tap_delay(ctx)
    print(f"fit: codes {point['coarse']}/{point['medium']}/{point['fine']} at "
          f"{point['frequency_hz'] / 1e9:.6f} GHz, fine LSB {point['fine_lsb_hz'] / 1e6:.3f} MHz, "
          f"tap {step * 1e12:.2f} ps")

    # The DCO bench fits the words with a replica load and its own time step. The loop
    # deck's loads and step move the frequency by a few MHz, which the slow integral path
    # would carry through the whole run, so the fine word is refined in the loop deck.
    loaded, integrator = refine_point(ctx, point, target)
    print(f"loaded deck: {loaded / 1e9:.6f} GHz at those words, integrator {integrator:.3f}")

    # LOGIC WITH THE PRESET
    preset = preset_values(point, integrator, step, START_PHASE_UI)
    library = build_cosim(ctx, preset)

    # WHOLE-TRANSISTOR RUN
    stop = FIRST_FREF + REFERENCE_CYCLES / F_REF + 0.4e-9
    text = deck(ctx, library, f"{stop * 1e9:.1f}n")
    devices = spicerun.flat_devices(ctx.netlist.read_text() + (spicerun.ROOT / "spice" /
                                    "notoru_top.sp").read_text(), "notoru_top")
    if devices > MAX_DEVICES:
        raise spicerun.SimError(f"{devices} devices, more than {MAX_DEVICES}")
    run_start = time.time()
    ctx.run("loop", text, end_time=stop, timeout=4500)
    run_seconds = time.time() - run_start

    # PHASE FROM EDGES
    # The loop starts at the first FREF rise after the preset word reaches the DCO
    # and runs to the end of the 32 reference cycles.
    fref, ckv, preset_at = edges_from(ctx, ctx.vdd / 2)
    loop_edges = [t for t in fref if preset_at + PRESET_SETTLE < t < ckv[-1]]
    if len(loop_edges) < LEAST_LOOP_CYCLES + 1:
        raise spicerun.SimError(f"only {len(loop_edges) - 1} reference cycles after the preset")
    errors = phase.phase_errors(loop_edges, ckv, FCW, START_PHASE_UI)
    figures = phase.lock_figures(errors, FCW, SETTLED_CYCLES)
    print(f"preset reached the DCO at {preset_at * 1e9:.3f} ns")
    for k, value in enumerate(errors):
        print(f"cycle {k:2d} at {loop_edges[k] * 1e9:7.3f} ns: phase error {value:+.4f} UI")

    spicerun.figure("loop", "transistor_phase_error_ui", figures["transistor_phase_error_ui"])
    spicerun.figure("loop", "phase_error_ui", figures["transistor_phase_error_ui"])
    spicerun.figure("loop", "start_phase_error_ui", figures["start_phase_error_ui"])
    spicerun.figure("loop", "settled_frequency_error_ppm", figures["settled_frequency_error_ppm"])
    spicerun.figure("loop", "loop_cycles", len(errors) - 1)
    spicerun.figure("loop", "devices", devices)
    spicerun.figure("loop", "transistor_run_seconds", run_seconds)
    spicerun.figure("loop", "sim_seconds", time.time() - start)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, phase.PhaseError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
