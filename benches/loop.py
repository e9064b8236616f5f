import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockfit  # noqa: E402
import dco  # noqa: E402
import loopmeas  # noqa: E402
import model  # noqa: E402
import modelmeas  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402
import tdc  # noqa: E402
import tdcmeas  # noqa: E402

F_REF = 250e6
FCW = 23 + 93 / 128
TAPS = 48
START_PHASE_UI = 0.3
REFERENCE_CYCLES = 32
SHORT_CYCLES = 10
SHORT_EXTRA = 7
LEAST_LOOP_CYCLES = 24
SETTLED_CYCLES = 8
MAX_DEVICES = 900
MAX_STEP = "3p"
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

.save v(ckv)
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


LOGIC_OUTPUTS = ([f"rv{i}" for i in reversed(range(8))] + [f"phase{i}" for i in reversed(range(12))]
                 + ["locked", "dco_en"] + "c5 c4 c3 c2 c1 c0 m6 m5 m4 m3 m2 m1 m0 f6 f5 f4 f3 f2 f1 f0".split())


def deck(ctx, library, stop):
    taps = " ".join(f"t{i}" for i in reversed(range(TAPS)))
    digital_taps = " ".join(f"dt{i}" for i in reversed(range(TAPS)))
    banks = " ".join(LOGIC_OUTPUTS[22:])
    digital_outputs = " ".join("d" + name for name in LOGIC_OUTPUTS)
    digital_drive = " ".join("d" + name for name in LOGIC_OUTPUTS[20:])
    return f"""Notoru whole-transistor loop at {ctx.corner}
{analog_part(ctx)}
* RESET
Vreset reset_n 0 pwl(0 {{vdd}} 20p {{vdd}} 40p 0 1n 0 1.02n {{vdd}})

* LOGIC
Ain [reset_n fref ckr q2 mon s2 s1 s0 {taps}]
+ [dreset_n dfref dckr dq2 dmon ds2 ds1 ds0 {digital_taps}] to_logic
.model to_logic adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1p fall_delay=1p)
Alogic [dreset_n dfref dckr dq2 dmon ds2 ds1 ds0 {digital_taps}]
+ [{digital_outputs}] logic
.model logic d_cosim(simulation="{library}" delay=100p)
Aout [{digital_drive}] [locked dco_en {banks}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)

.save v(fref) v(ckv) v(ckr)
.tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP} uic
.control
run
let tend = time[length(time)-1]
print tend
wrdata loop_edges v(fref) v(ckv) v(ckr)
eprvcd {digital_outputs} > loop_logic.vcd
.endc
.end
"""


def prepare(ctx, start_phase):
    """Lock point, tap delay and refined integrator at the corner, and the logic built
    with that preset."""
    target = FCW * F_REF
    point = dco.lock_point(ctx, target)
    print(f"run lock point: {point['runs']} DCO runs, {point['seconds']:.0f} s")
    began = time.time()
    step = tap_delay(ctx)
    print(f"run tdc: {time.time() - began:.0f} s")
    print(f"fit: codes {point['coarse']}/{point['medium']}/{point['fine']} at "
          f"{point['frequency_hz'] / 1e9:.6f} GHz, fine LSB {point['fine_lsb_hz'] / 1e6:.3f} MHz, "
          f"tap {step * 1e12:.2f} ps")

    # The DCO bench fits the words with a replica load and its own time step. The loop
    # deck's loads and step move the frequency by a few MHz, which the slow integral path
    # would carry through the whole run, so the fine word is refined in the loop deck.
    began = time.time()
    loaded, integrator = refine_point(ctx, point, target)
    print(f"run refine: {time.time() - began:.0f} s")
    print(f"loaded deck: {loaded / 1e9:.6f} GHz at those words, integrator {integrator:.3f}")

    preset = preset_values(point, integrator, step, start_phase)
    library = build_cosim(ctx, preset)
    return dict(point=point, tap_seconds=step, loaded_hz=loaded, integrator=integrator,
                start_phase=start_phase, library=str(library))


def transistor_run(ctx, setup, cycles, name):
    """The whole loop on transistors for a number of reference cycles from the first FREF
    rise. Returns the run's record, and the measurements read the files that it names."""
    stop = FIRST_FREF + cycles / F_REF + 0.4e-9
    devices = spicerun.flat_devices(ctx.netlist.read_text() + (spicerun.ROOT / "spice" /
                                    "notoru_top.sp").read_text(), "notoru_top")
    if devices > MAX_DEVICES:
        raise spicerun.SimError(f"{devices} devices, more than {MAX_DEVICES}")
    for produced in ("loop_edges", "loop_logic.vcd"):
        if (ctx.dir / produced).exists():
            (ctx.dir / produced).unlink()
    began = time.time()
    ctx.run(name, deck(ctx, setup["library"], stop), end_time=stop, timeout=4500)
    record = dict(setup, run=name, cycles=cycles, stop=stop, devices=devices,
                  seconds=time.time() - began, corner=ctx.corner, vdd=ctx.vdd, fcw=FCW)
    for produced, key in (("loop_edges", "edges"), ("loop_logic.vcd", "logic")):
        source = ctx.dir / produced
        if not source.exists():
            raise spicerun.SimError(f"{name}: no {produced} written")
        kept = ctx.dir / f"{name}_{produced.replace('loop_', '')}"
        source.replace(kept)
        record[key] = str(kept)
    (ctx.dir / f"{name}.json").write_text(json.dumps(record, indent=1))
    print(f"run {name}: {cycles} reference cycles, {devices} devices, {record['seconds']:.0f} s")
    return record


def transistor_figures(record, judged):
    """Start phase, count and sign errors and the gain fit of one transistor run, over at
    most judged cycles from the logic's alignment sample."""
    start_code = round(record["start_phase"] * 128)
    samples, anchor = loopmeas.loop_cycles(record, record["vdd"] / 2, FCW, start_code)
    if len(samples) < judged:
        raise loopmeas.LoopMeasureError(f"only {len(samples)} of {judged} cycles after the "
                                        "alignment")
    if record["run"] != "whole":
        samples = samples[:judged]
    phases = [s["phase"] for s in samples]
    neutral = round(record["integrator"])
    dead_band = record["tap_seconds"] * FCW * F_REF
    fit = loopmeas.gain_fit(phases, [s["word"] for s in samples[:-1]])
    print(f"run {record['run']}: detector gain {anchor['gain']:.3f}, zero at "
          f"{anchor['zero']:+.4f} UI of the edge phase; sign dead band {dead_band:.3f} UI")
    print(f"run {record['run']}: gain {fit['gain'] * 1e3:.4f} mUI per code per cycle, "
          f"still at word {fit['neutral']:.2f}, worst residual {fit['residual'] * 1e3:.2f} mUI")
    for k, s in enumerate(samples):
        print(f"  cycle {k:2d} at {s['fref'] * 1e9:7.3f} ns: phase {s['phase']:+.4f} UI, "
              f"logic {s['logic_phase'] / 128:+.4f} UI, count {s['count']}, caught edge "
              f"{s['caught']}, word {s['word']:6.2f} ({s['word_mid']})")
    return dict(
        samples=samples, phases=phases, anchor=anchor, fit=fit, all_phases=anchor["phases"],
        start=phases[0],
        count_errors=loopmeas.count_errors([s["caught"] for s in samples],
                                           [s["count"] for s in samples]),
        sign_errors=loopmeas.sign_errors(phases, [s["word_mid"] - neutral for s in samples],
                                         latency=modelmeas.LOOP_LATENCY, dead_band=dead_band))


# MODEL

SETTLING_CYCLES = 96


def model_neutral_fine(table, coarse, medium, target_hz):
    """Fractional fine word that puts the fitted DCO model on target at the given band."""
    periods = [blockfit.code_period(table, coarse, medium, f) for f in range(128)]
    wanted = 1e12 / target_hz
    for f in range(127):
        low, high = periods[f], periods[f + 1]
        if min(low, high) <= wanted <= max(low, high) and high != low:
            return f + (wanted - low) / (high - low)
    raise spicerun.SimError(f"the fitted DCO misses {target_hz / 1e9:.6f} GHz at band "
                            f"{coarse}/{medium}")


def model_preset_run(table_path, binary, work, preset, cycles):
    return model.run_preset(table_path, FCW, preset["coarse"], preset["medium"], preset["fine"],
                            preset["integrator"], preset["tv_taps"], preset["fine_gain"],
                            preset["start_phase"], cycles=cycles, work=work, binary=binary)


def model_alignment(fine_words):
    """Index of the logic's alignment sample in a model run: the first correction reaches
    the DCO at the FREF rise after the loop latency."""
    first = modelmeas.LOOP_LATENCY + 1
    changed = [k for k, w in enumerate(fine_words) if w != fine_words[0]]
    if not changed or changed[0] < first:
        raise spicerun.SimError("the model run never corrected its fine word after the preset")
    return changed[0] - first


def trajectory_and_gain(errors, fine_words, start, count, start_phase):
    """Phase trajectory from the alignment sample, re-anchored there to the start phase,
    and the gain fit against the word at the DCO at the FREF rise that ends each cycle."""
    if len(errors) != len(fine_words):
        raise spicerun.SimError("phase errors and fine words differ in length")
    if len(errors) < start + count:
        raise spicerun.SimError(f"only {len(errors) - start} cycles after the alignment")
    phases = [e - errors[start] + start_phase for e in errors[start:start + count]]
    words = fine_words[start + 1:start + count]
    return phases, loopmeas.gain_fit(phases, words)


def model_figures(ctx, setup, result, judged, label, whole):
    """Model against transistors on the same preset and step, and at ss and ff the
    settling run on the fitted models. Returns the time spent."""
    samples = result["samples"]

    # FIT AND BENCH
    model_started = time.time()
    work = ctx.dir / "model"
    work.mkdir(exist_ok=True)
    table_path = ctx.dir / "table.txt"
    model.fit_tables(ctx, table_path, log=lambda text: print(text, file=sys.stderr))
    table = blockfit.read_table(table_path)
    binary = model.build_bench(work)

    # RETIMER AGAINST TDC
    offset = table["tap0_ps"] * 1e-12
    boundary = loopmeas.boundary_errors([s["fref"] for s in samples], result["anchor"]["ckv_rises"],
                                        [s["caught"] for s in samples], offset,
                                        table["tap_ps"] * 1e-12)
    print(f"retimer against the TDC's boundary {offset * 1e12:.1f} ps after a CKV rise: "
          f"{boundary} cycles disagree by more than a tap")
    spicerun.figure("loop", "boundary_errors", boundary)
    point = setup["point"]
    neutral = model_neutral_fine(table, point["coarse"], point["medium"], FCW * F_REF)
    preset = dict(coarse=point["coarse"], medium=point["medium"], fine=round(neutral),
                  integrator=neutral, tv_taps=1 / (FCW * F_REF) / setup["tap_seconds"],
                  fine_gain=F_REF / point["fine_lsb_hz"], start_phase=START_PHASE_UI)
    print(f"model preset: the transistor run's words, T_V and fine gain, with the fitted "
          f"model's own integrator {neutral:.3f} (transistors {setup['integrator']:.3f})")

    # The model starts at its own lock point, so that an offset of the fit from the loop
    # deck does not read as a slow response or a settling error.
    run = model_preset_run(table_path, binary, work / "preset", preset, SETTLING_CYCLES)
    model_start = model_alignment(run["fine_words"])
    print(f"model run: {len(run['errors']) - model_start} cycles after the alignment, "
          f"status {run['status']}")

    # MODEL AGAINST TRANSISTORS
    # Both trajectories are anchored at the logic's alignment sample.
    model_phases, model_fit = trajectory_and_gain(run["errors"], run["fine_words"],
                                                  model_start, judged, START_PHASE_UI)
    transistor_words = [s["word_at_fref"] for s in samples]
    if model_alignment(transistor_words) != 0:
        raise spicerun.SimError("the transistor run's first correction does not follow its "
                                "alignment by the loop latency")
    transistor_phases, transistor_fit = trajectory_and_gain(
        [s["phase"] for s in samples], transistor_words, 0, judged, START_PHASE_UI)
    for k, (m, t) in enumerate(zip(model_phases, transistor_phases)):
        print(f"  cycle {k:2d}: model {m:+.4f} UI, transistors {t:+.4f} UI")
    print(f"gain: model {model_fit['gain'] * 1e3:.4f}, transistors "
          f"{transistor_fit['gain'] * 1e3:.4f} mUI per code per cycle")
    comparison = f"model run and the {label}, first {judged} cycles"
    report("step_response_error_pct",
           loopmeas.gain_error_pct(model_fit["gain"], transistor_fit["gain"]), comparison)
    report("trajectory_error_pct",
           loopmeas.trajectory_error_pct(model_phases, transistor_phases, START_PHASE_UI),
           comparison)

    # SETTLING
    if whole:
        tail = result["all_phases"]
        if len(tail) < LEAST_LOOP_CYCLES + 1:
            raise spicerun.SimError(f"only {len(tail) - 1} reference cycles after the alignment")
        settled = max(abs(p) for p in tail[-SETTLED_CYCLES:])
        report("transistor_phase_error_ui", settled, label)
        report("phase_error_ui", settled, label)
    else:
        phases = [e - run["errors"][model_start] + START_PHASE_UI
                  for e in run["errors"][model_start:]]
        if len(phases) < SETTLING_CYCLES // 2:
            raise spicerun.SimError(f"only {len(phases)} cycles in the model settling run")
        report("phase_error_ui", max(abs(p) for p in phases[-SETTLED_CYCLES:]),
               f"{len(phases)}-cycle settling run on the models fitted at {ctx.corner}")
    return time.time() - model_started


def report(name, value, run):
    print(f"loop.{name} from the {run}")
    spicerun.figure("loop", name, value)


def main():
    ctx = spicerun.Context("loop")
    started = time.time()
    whole = ctx.corner == "tt" and ctx.wire_scale == 1
    print(f"loop bench at {ctx.corner}, wire scale {ctx.wire_scale:g}, FCW = {FCW:.6f}")

    # TRANSISTOR RUN
    setup = prepare(ctx, START_PHASE_UI)
    if whole:
        record = transistor_run(ctx, setup, REFERENCE_CYCLES, "whole")
        label = f"{REFERENCE_CYCLES}-cycle whole-transistor run"
        judged = LEAST_LOOP_CYCLES
    else:
        record = transistor_run(ctx, setup, SHORT_CYCLES + SHORT_EXTRA, "short")
        label = f"{SHORT_CYCLES}-cycle transistor run"
        judged = SHORT_CYCLES
    result = transistor_figures(record, judged)
    report("start_phase_error_ui", result["start"], label)
    report("count_errors", result["count_errors"], label)
    report("sign_errors", result["sign_errors"], label)
    spicerun.figure("loop", "detector_gain", result["anchor"]["gain"])
    spicerun.figure("loop", "devices", record["devices"])
    spicerun.figure("loop", "transistor_run_seconds", record["seconds"])

    # MODEL
    # With doubled wire loads only the transistor run's count and sign are judged, so the
    # model fit, comparison and settling run are left out.
    if ctx.wire_scale == 1:
        model_seconds = model_figures(ctx, setup, result, judged, label, whole)
        spicerun.figure("loop", "model_seconds", model_seconds)
    spicerun.figure("loop", "sim_seconds", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
