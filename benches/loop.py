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

F_REF = 250e6
FCW = 23 + 93 / 128
TAPS = 56
START_PHASE_UI = 0.3
LOOP_CYCLES = 32
SETTLED_CYCLES = 8
MAX_DEVICES = 900
MAX_STEP = "2p"


def build_cosim(ctx, preset):
    """Compile the logic with this run's preset into a d_cosim library."""
    source = spicerun.ROOT / "tb" / "cosim"
    work = ctx.dir / "cosim"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    (work / "notoru_preset.svh").write_text(
        "".join(f"localparam {kind} {name} = {value};\n" for name, (kind, value) in preset.items()))
    (work / ".spiceinit").write_text("set num_threads=1\n")
    rtl = sorted(str(p) for p in (spicerun.ROOT / "rtl").glob("*.sv"))
    command = ["ngspice", "vlnggen", f"-I{work}", f"-I{source}",
               str(source / "notoru_cosim.sv"), *rtl]
    proc = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=600)
    (work / "vlnggen.log").write_text(proc.stdout + proc.stderr)
    library = work / "notoru_cosim.so"
    if proc.returncode != 0 or not library.exists():
        raise spicerun.SimError(f"vlnggen failed, see {work / 'vlnggen.log'}")
    return library


def deck(ctx, library, stop):
    taps = " ".join(f"t{i}" for i in reversed(range(TAPS)))
    digital_taps = " ".join(f"dt{i}" for i in reversed(range(TAPS)))
    banks = ("c5 c4 c3 c2 c1 c0 m6 m5 m4 m3 m2 m1 m0 f6 f5 f4 f3 f2 f1 f0")
    digital_banks = " ".join("d" + b for b in banks.split())
    top_banks = " ".join(f"{k}{i}" for k, n in (("c", 6), ("m", 7), ("f", 7)) for i in range(n))
    top_taps = " ".join(f"t{i}" for i in range(TAPS))
    return f"""Notoru whole-transistor loop at {ctx.corner}
{ctx.includes()}
.options method=trap reltol=1e-3
Vdd vdd 0 {{vdd}}

* REFERENCE
Vref ref_source 0 pulse(0 {{vdd}} 0.5n 50p 50p 1.95n 4n)
Rref ref_source ref_in 200
Cref ref_in 0 {{0.15f*wire_scale}}

* RESET
Vreset reset_n 0 pwl(0 0 0.2n 0 0.22n {{vdd}})

* ANALOG
Xtop vdd 0 ref_in dco_en dco_en dco_en {top_banks}
+ fref ckr ckv s0 s1 s2 q2 clkout mon
+ {top_taps} notoru_top
Cclkout clkout 0 50f

* LOGIC
Ain [reset_n fref ckr q2 mon s2 s1 s0 {taps}]
+ [dreset_n dfref dckr dq2 dmon ds2 ds1 ds0 {digital_taps}] to_logic
.model to_logic adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1p fall_delay=1p)
Alogic [dreset_n dfref dckr dq2 dmon ds2 ds1 ds0 {digital_taps}]
+ [ddco_en {digital_banks} dlocked] logic
.model logic d_cosim(simulation="{library}")
Aout [ddco_en {digital_banks} dlocked] [dco_en {banks} locked] from_logic
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)

.tran 1p {stop} 0 {MAX_STEP}
.control
run
let tend = time[length(time)-1]
print tend
wrdata loop_edges v(fref) v(ckv)
.endc
.end
"""


def edges_from(ctx, threshold):
    rows = spicerun.read_wrdata(ctx.dir / "loop_edges.data")
    times = [r[0] for r in rows]
    fref = phase.rising_edges(times, [r[1] for r in rows], threshold)
    ckv = phase.rising_edges(times, [r[3] for r in rows], threshold)
    return fref, ckv


def main():
    ctx = spicerun.Context("loop")
    start = time.time()
    print(f"loop bench at {ctx.corner}, FCW = {FCW:.6f}")

    # LOCK POINT FIT
    target = FCW * F_REF
    point = dco.lock_point(ctx, target)
    step = tdc.tap_delay(ctx)
    print(f"fit: codes {point['coarse']}/{point['medium']}/{point['fine']} at "
          f"{point['f_hz'] / 1e9:.6f} GHz, fine LSB {point['fine_lsb_hz'] / 1e6:.3f} MHz, "
          f"tap {step * 1e12:.2f} ps")

    # LOGIC WITH THE PRESET
    preset = preset_values(point, step)
    library = build_cosim(ctx, preset)

    # WHOLE-TRANSISTOR RUN
    stop = (LOOP_CYCLES + 4) * 4e-9
    text = deck(ctx, library, f"{stop * 1e9:.1f}n")
    devices = spicerun.flat_devices(ctx.netlist.read_text() + (spicerun.ROOT / "spice" /
                                    "notoru_top.sp").read_text(), "notoru_top")
    if devices > MAX_DEVICES:
        raise spicerun.SimError(f"{devices} devices, more than {MAX_DEVICES}")
    run_start = time.time()
    ctx.run("loop", text, end_time=stop, timeout=2400)
    run_seconds = time.time() - run_start

    # PHASE FROM EDGES
    fref, ckv = edges_from(ctx, ctx.vdd / 2)
    errors = phase.phase_errors(fref, ckv, FCW, SETTLED_CYCLES)
    first = first_loop_cycle(fref)
    figures = phase.lock_figures(errors[first:], 0, SETTLED_CYCLES)
    for k, value in enumerate(errors):
        print(f"cycle {k:2d} at {fref[k] * 1e9:7.3f} ns: phase error {value:+.4f} UI")

    spicerun.figure("loop", "transistor_phase_error_ui", figures["transistor_phase_error_ui"])
    spicerun.figure("loop", "phase_error_ui", figures["transistor_phase_error_ui"])
    spicerun.figure("loop", "start_phase_error_ui", abs(figures["start_phase_error_ui"]))
    spicerun.figure("loop", "loop_cycles", len(errors) - first)
    spicerun.figure("loop", "devices", devices)
    spicerun.figure("loop", "transistor_run_seconds", run_seconds)
    spicerun.figure("loop", "sim_seconds", time.time() - start)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, phase.PhaseError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
