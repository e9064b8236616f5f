#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockfit  # noqa: E402
import isf  # noqa: E402
import jitter  # noqa: E402
import modelmeas  # noqa: E402
import phase  # noqa: E402
import power  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
F_REF = 250e6
MODELS = ["notoru_dco_model", "notoru_tdc_model", "notoru_retimer_model", "notoru_counter_model",
          "notoru_outdiv_model"]
CONTROL_WORDS = [16 * 128, 16 * 128 + 12, 20 * 128 + 64, 23 * 128 + 77, 23 * 128 + 93, 23 * 128 + 109,
                 24 * 128]
SETTLE_LIMIT = 50e-6
AMPLITUDE_TAPS = 3
LOCK_LIMIT = 6000          # reference cycles
TABLE_CORNERS = ["tt", "ss", "ff"]
PRESET_SETTLE = 0.2e-9


# LOGIC AROUND THE MODELS

def build_bench(work):
    """Compile the model bench in Verilator; returns the binary."""
    work = Path(work)
    build = work / "verilator"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    sources = [str(ROOT / "model" / f"{m}.sv") for m in ["notoru_table_pkg"] + MODELS]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "tb" / "model_bench.sv"))
    environment = dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    proc = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs",
                           "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "model_bench",
                           "-I" + str(ROOT / "tb"), "--Mdir", str(build), "-o", "model_bench"] + sources,
                          capture_output=True, text=True, env=environment, timeout=1200)
    (build / "verilator.log").write_text(proc.stdout + proc.stderr)
    binary = build / "model_bench"
    if proc.returncode != 0 or not binary.exists():
        raise spicerun.SimError(f"model bench did not build, see {build / 'verilator.log'}")
    return binary


def run_bench(binary, table, out, arguments, timeout=600):
    """One run of the model bench; returns its parsed records."""
    out = Path(out)
    if out.exists():
        out.unlink()
    command = [str(binary), f"+table={table}", f"+out={out}"] + [f"+{k}={v}" for k, v in arguments.items()]
    proc = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    out.with_suffix(".log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise spicerun.SimError(f"model bench failed ({' '.join(command[3:])}), see {out.with_suffix('.log')}")
    if not out.exists():
        raise spicerun.SimError(f"model bench wrote no records to {out}")
    return modelmeas.parse_records(out.read_text())


# TABLES

def fit_tables(ctx, path=None, log=print):
    """Fit every block at the context's corner and write the table file; returns the values."""
    values = blockfit.fit_all(ctx, log)
    path = Path(path) if path else ctx.dir / "table.txt"
    path.write_text(blockfit.format_table(ctx.corner, values, "benches/model.py"))
    return values


def carry_words(table, count=2):
    """Control words whose calibration starts on a medium 63/64 carry.

    The band nearest a target is the one the Large gear keeps, so a word that puts
    the medium word near 63.5 (fine at 64) in its band starts its first average
    on the carry. One word is taken below FCW 20 and one above.
    """
    found = []
    for code in range(16 * 128, 24 * 128 + 1):
        target = 1e12 / (code / 128 * F_REF)
        for coarse in range(64):
            low = blockfit.code_period(table, coarse, 63, 64)
            high = blockfit.code_period(table, coarse, 64, 64)
            if low <= target <= high:
                found.append((abs((target - low) / (high - low) - 0.5), code, coarse))
    if not found:
        raise modelmeas.MeasureError("no control word lands on a medium carry")
    lower = min((f for f in found if f[1] < 20 * 128), default=None)
    upper = min((f for f in found if f[1] >= 20 * 128), default=None)
    return [f[1] for f in (lower, upper) if f is not None][:count]


def response_case(binary, table_path, work, fcw_code, ripple, amplitude_ps):
    """Cold start with calibration, then reference phase tones; returns figures of the case."""
    table = blockfit.read_table(table_path)
    out = Path(work) / f"response_{fcw_code}.txt"
    records = run_bench(binary, table_path, out, {"mode": "response", "fcw": fcw_code, "ripple": ripple,
                                             "amplitude": f"{amplitude_ps:.4f}", "lock_limit": LOCK_LIMIT})
    fcw = fcw_code / 128
    if not records["R"] or not records["T"] or len(records["S"]) < 2:
        raise modelmeas.MeasureError(f"FCW code {fcw_code}: incomplete records")
    start_index, start_ps = records["R"][0]
    first_tone = records["T"][0][2]
    before = [c for c in records["C"] if c[0] < first_tone]
    settle = modelmeas.settle_time([c[0] for c in before], [c[3] for c in before], fcw, start_index,
                                   start_ps, limit=SETTLE_LIMIT)
    response = modelmeas.transfer(records["C"], records["T"], fcw)
    bandwidth, peaking = modelmeas.bandwidth_and_peaking(response)
    status = records["S"][0]
    end = records["S"][-1]
    if end["overspeed"] or end["bubbles"]:
        raise modelmeas.MeasureError(f"FCW code {fcw_code}: {end['overspeed']} overspeed cycles, "
                                     f"{end['bubbles']} TDC codes with bubbles")
    # Small-gear gain against the calibrated one, from the table at the locked words
    coarse, medium, fine = status["coarse"], status["medium"], min(max(status["fine"], 8), 119)
    step_hz = (1e12 / blockfit.code_period(table, coarse, medium, fine - 8)
               - 1e12 / blockfit.code_period(table, coarse, medium, fine + 8)) / 16
    calibrated_hz = F_REF / (status["fine_gain"] / 16) if status["fine_gain"] else float("nan")
    gain = step_hz / calibrated_hz
    return dict(fcw=fcw, settle_us=settle, bandwidth_mhz=bandwidth, peaking_db=peaking, response=response,
                gain=gain, status=status, cal_fail=status["cal_fail"])


def z_check(gain):
    """Bandwidth and peaking of the Small gear's z-domain model at a gain ratio."""
    frequencies = [0.1 * 1.02 ** i for i in range(300)]
    response = [(f, modelmeas.small_gear_response(f, gain)) for f in frequencies if f < 60]
    return modelmeas.bandwidth_and_peaking(response)


# PRESET RUN FOR THE LOOP BENCH

def run_preset(table, fcw, coarse, medium, fine, integrator, tv_taps, fine_gain, start_phase_ui,
               cycles=64, work=None, binary=None, ripple=0):
    """Preset start of the logic on the fitted models, for the loop bench.

    Fine word and integrator are in fine LSBs, T_V in taps, the fine gain as
    F_ref / K_F and the start phase in UI. Returns errors (the phase error in UI
    at every FREF rise after the preset reached the DCO, from FREF and CKV edge
    times with the start phase as anchor, as for the transistor loop),
    fine_words (the fine word at the DCO at each of those rises), fref_edges and
    ckv_edges in seconds, preset_at in seconds, and status (the logic's status
    at the end). A run that stops short, or a preset that never reaches the
    DCO, raises.
    """
    work = Path(work) if work else Path(table).resolve().parent / "model_preset"
    work.mkdir(parents=True, exist_ok=True)
    if binary is None:
        binary = build_bench(work)
    fcw_code = round(fcw * 128)
    if abs(fcw_code / 128 - fcw) > 1e-9:
        raise ValueError(f"FCW {fcw} is not a multiple of 1/128")
    settings = {
        "mode": "preset", "fcw": fcw_code, "cycles": cycles + 8, "ripple": ripple,
        "coarse": int(coarse), "medium": int(medium), "fine": int(fine),
        "integrator": register(integrator, 256, 15, "integrator"),
        "tv": register(tv_taps, 16, 11, "T_V"),
        "gain": register(fine_gain, 16, 16, "fine gain"),
        "phase": round(start_phase_ui * 128) & 0xfff,
    }
    records = run_bench(binary, table, work / f"preset_{fcw_code}.txt", settings)
    result = preset_trajectory(records, (int(coarse), int(medium), int(fine)), fcw, start_phase_ui, cycles)
    result["status"] = records["S"][-1] if records["S"] else {}
    return result


def preset_trajectory(records, words, fcw, start_phase_ui, cycles):
    """Phase errors and fine words from a preset run's records, from the first FREF rise
    after the preset words have set a whole CKV period."""
    # The words leave their reset value for the idle medium and fine 64 before the
    # preset start, so the preset is the first change to the preset words themselves.
    reached = [p for p in records["P"] if p[1:] == tuple(words)]
    if not reached:
        raise modelmeas.MeasureError("the preset words never reached the DCO")
    preset_at = reached[0][0] * 1e-12
    ckv = [t * 1e-12 for t in records["V"]]
    # The model reads its words at a CKV rise, so the preset period starts at the
    # first rise after the words change.
    taken = next((t for t in ckv if t >= preset_at), None)
    if taken is None:
        raise modelmeas.MeasureError("no CKV rise after the preset")
    frefs = [f for f in records["F"] if taken + PRESET_SETTLE < f[0] * 1e-12 < ckv[-1]]
    if len(frefs) < cycles // 2:
        raise modelmeas.MeasureError(f"only {len(frefs)} reference cycles after the preset")
    fref_edges = [f[0] * 1e-12 for f in frefs]
    errors = phase.phase_errors(fref_edges, ckv, fcw, start_phase_ui)
    return dict(errors=errors, fine_words=[f[3] for f in frefs], fref_edges=fref_edges, ckv_edges=ckv,
                preset_at=preset_at)


def register(value, scale, bits, name):
    code = round(value * scale)
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"{name} {value} does not fit its register")
    return code


# MAIN

def write_tables(corners):
    """Block fits at each corner into tb/tables/."""
    folder = ROOT / "tb" / "tables"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        ctx = spicerun.Context("model", corner=corner)
        started = time.time()
        values = blockfit.fit_all(ctx, log=lambda text: print(text, file=sys.stderr))
        (folder / f"{corner}.txt").write_text(blockfit.format_table(corner, values))
        print(f"# {corner}: {time.time() - started:.0f} s, {ctx.devices} devices", file=sys.stderr)


def main():
    started = time.time()
    ctx = spicerun.Context("model")
    # The specification states power at the typical corner, so the other corners skip
    # the transistor run, the stock flow and the logic's activity run. At tt the logic's
    # synthesis starts first and the power runs beside the loop and the ISF, each on one
    # core, since none needs another's result but the fitted table.
    synthesis = power.start_synthesis(ctx) if ctx.corner == "tt" else None
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            measure(ctx, started, pool, synthesis)
    finally:
        if synthesis:
            synthesis.stop()


def measure(ctx, started, pool, synthesis):
    """Every figure of the bench at ctx's corner; the power at tt runs in pool."""
    figure = lambda name, value: spicerun.figure("model", name, value)
    log = lambda text: print(text, file=sys.stderr)

    # BLOCK FITS
    table_path = ctx.dir / "table.txt"
    values = fit_tables(ctx, table_path, log=lambda text: print(text, file=sys.stderr))
    table = blockfit.read_table(table_path)
    fit_seconds = time.time() - started
    for key in ("t0_ps", "law", "duty", "start_ps", "tap_ps", "tap0_ps", "chain_ps", "tdc_head_ps",
                "tdc_sample_ps", "retimer_ps", "retimer_setup_ps", "counter_stage_ps", "counter_sample_ps"):
        figure(key, values[key])
    for key in ("coarse_ps", "medium_ps", "fine_ps"):
        for bit, weight in enumerate(values[key]):
            figure(f"{key[:-3]}{bit}_ps", weight)
    figure("fine_over_medium", sum(values["fine_ps"]) / 127 / (sum(values["medium_ps"][:4]) / 15))

    def timed_power():
        began = time.time()
        return power.measure(ctx, table_path, log, synthesis), time.time() - began

    power_future = pool.submit(timed_power) if synthesis else None

    # LOOP AROUND THE MODELS
    work = ctx.dir / "loop"
    work.mkdir(exist_ok=True)
    binary = build_bench(work)
    amplitude = AMPLITUDE_TAPS * table["tap_ps"]
    cases = []
    carries = carry_words(table)
    for index, code in enumerate(CONTROL_WORDS + carries):
        case = response_case(binary, table_path, work, code, index % 8, amplitude)
        case["carry"] = code in carries
        cases.append(case)
        z_bandwidth, z_peaking = z_check(case["gain"])
        print(f"# FCW {case['fcw']:.4f}{' carry' if case['carry'] else ''}: settle {case['settle_us']:.2f} us, "
              f"bandwidth {case['bandwidth_mhz']:.2f} MHz, peaking {case['peaking_db']:.2f} dB, "
              f"gain ratio {case['gain']:.3f} (z-domain {z_bandwidth:.2f} MHz, {z_peaking:.2f} dB), "
              f"words {case['status']['coarse']}/{case['status']['medium']}/{case['status']['fine']}, "
              f"cal_fail {case['cal_fail']}", file=sys.stderr)
    failed = [c for c in cases if c["cal_fail"]]
    if failed:
        raise modelmeas.MeasureError(f"calibration failed at FCW {', '.join(str(c['fcw']) for c in failed)}")

    settles = [c for c in cases if not c["carry"]]
    figure("settle_us", max(c["settle_us"] for c in settles))
    figure("bw_min_mhz", min(c["bandwidth_mhz"] for c in cases))
    figure("bw_max_mhz", max(c["bandwidth_mhz"] for c in cases))
    figure("peaking_db", max(c["peaking_db"] for c in cases))
    figure("gain_ratio_min", min(c["gain"] for c in cases))
    figure("gain_ratio_max", max(c["gain"] for c in cases))
    figure("cases", len(cases))

    # RANDOM JITTER ESTIMATE
    # ngspice has no periodic noise analysis and its devices are silent in
    # transient, so the DCO's phase noise comes from the ISF and .noise.
    noise = isf.measure(ctx, table, log=lambda text: print(text, file=sys.stderr))
    for name, value in noise["figures"].items():
        figure(name, value)
    gain, fit_error = jitter.fit_loop(jitter.response_at(cases, 24.0))
    lsb = jitter.fine_lsb(table, noise["codes"])
    rows, parts = jitter.budget(noise["phase_noise"], gain, table["tap_ps"], lsb)
    jitter.write_csv(ctx.dir / "phase_noise.csv", rows)
    figure("jitter_loop_gain", gain)
    figure("jitter_loop_fit_error", fit_error)
    figure("fine_lsb_6ghz_khz", lsb / 1e3)
    figure("pn_1mhz_dbc", jitter.ssb_dbc(noise["phase_noise"](1e6)))
    for source in jitter.SOURCES:
        figure(f"rj_{source}_ps", parts[source] * 1e12)
    figure("rj_ps", parts["total"] * 1e12)
    print(f"# rj_ps is an estimate: ISF and .noise for the DCO, TDC and fine-bank quantisation, through the "
          f"model's loop at FCW 24, {jitter.F_LOW / 1e3:g} kHz to {jitter.F_HIGH / 1e6:g} MHz", file=sys.stderr)

    # POWER AT 6.0 GHZ
    if power_future:
        figures, power_seconds = power_future.result()
        for name, value in figures.items():
            figure(name, value)
        figure("fom_db", power.fom_db(parts["total"], figures["power_mw"]))
        figure("power_seconds", power_seconds)

    figure("devices", ctx.devices)
    figure("fit_seconds", fit_seconds)
    figure("sim_seconds", time.time() - started)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("--tables", nargs="*", choices=TABLE_CORNERS, default=None,
                        help="only fit the corners (tt, ss and ff if none is named) into tb/tables/")
    options = parser.parse_args()
    try:
        if options.tables is not None:
            write_tables(options.tables or TABLE_CORNERS)
        else:
            main()
    except (spicerun.SimError, ValueError, subprocess.TimeoutExpired) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
