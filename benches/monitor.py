#!/usr/bin/env python3
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import spicerun  # noqa: E402
from edges import MeasureError  # noqa: E402

F_REF = 250e6
REF_PERIOD = 1 / F_REF
FCW_POINTS = (16, 24)
WINDOW = 24
START_CYCLE = 1
CKR_DELAY = 1.1e-9
# Off the CKR pulse corners, because a PWL corner that lands on a PULSE corner
# leaves two breakpoints a rounding error apart and the step collapses.
RESET_RELEASE = 2.53e-9
MAX_STEP = "3p"
COUNT_BITS = 16
WRAPPER = spicerun.ROOT / "tb" / "cosim" / "notoru_monitor_cosim.sv"
RTL = [spicerun.ROOT / "rtl" / "notoru_monitor.sv"]
OUTPUTS = ["done", "fail"] + [f"count{bit}" for bit in reversed(range(COUNT_BITS))]


# MEASUREMENT

def expected_count(window, fcw):
    return window * fcw / 16


def word(levels, vdd):
    """Unsigned value of bit levels given most significant first."""
    if not levels:
        raise MeasureError("no bits to decode")
    value = 0
    for level in levels:
        bit = edges.level_bit(level, vdd)
        if bit is None:
            raise MeasureError(f"bit level {level:g} V is neither high nor low")
        value = 2 * value + bit
    return value


def monitor_result(levels, vdd):
    """Count and fail flag from the final output levels, named as in OUTPUTS."""
    missing = [name for name in OUTPUTS if name not in levels]
    if missing:
        raise MeasureError(f"monitor outputs missing: {' '.join(missing)}")
    if word([levels["done"]], vdd) != 1:
        raise MeasureError("the monitor window did not finish")
    count = word([levels[name] for name in OUTPUTS[2:]], vdd)
    return dict(count=count, fail=word([levels["fail"]], vdd))


def count_error(counts, expected):
    """Largest distance from the expected count over the frequency points."""
    if not counts or set(counts) != set(expected):
        raise MeasureError(f"counts at {sorted(counts)} but expected at {sorted(expected)}")
    return max(abs(counts[key] - expected[key]) for key in counts)


# LOGIC

def build_monitor(ctx, fcw):
    """Verilator model of the monitor with its FCW fixed, for d_cosim."""
    work = ctx.dir / f"cosim_fcw{fcw}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    code = fcw * 128
    proc = subprocess.run(
        ["ngspice", "vlnggen", "--", "--timescale", "1ps/1ps",
         "--top-module", "notoru_monitor_cosim", f"-GFCW_CODE={code}", f"-GWINDOW={WINDOW}",
         f"-GSTART_CYCLE={START_CYCLE}", *map(str, RTL), str(WRAPPER)],
        cwd=work, capture_output=True, text=True, timeout=900)
    (work / "vlnggen.log").write_text(proc.stdout + proc.stderr)

    # vlnggen names the library after a source ending in .v, and none does here
    built = work / ".so"
    if proc.returncode != 0 or not built.exists():
        raise spicerun.SimError(f"monitor cosim build failed, see {work / 'vlnggen.log'}")
    library = work / "notoru_monitor_cosim.so"
    built.rename(library)
    return library


# DECK

def inverter(name, source, drain, nfin):
    return (f"N{name}n {drain} {source} 0 0 nmos_lvt l=20n nfin={nfin}\n"
            f"N{name}p {drain} {source} vdd vdd pmos_lvt l=20n nfin={nfin}\n"
            f"C{name} {drain} 0 {{0.15f*wire_scale}}\n")


def window_end():
    """Time after the CKR rise that raises done, plus a margin for the bridges."""
    rises = START_CYCLE + WINDOW + 3
    first = CKR_DELAY + REF_PERIOD * (int((RESET_RELEASE - CKR_DELAY) / REF_PERIOD) + 1)
    return first + (rises - 1) * REF_PERIOD + 0.3e-9


def deck(ctx, fcw, library, stop):
    count_nodes = " ".join(OUTPUTS)
    digital_nodes = " ".join("d" + name for name in OUTPUTS)
    finals = "\n".join(f"let {name}_end = v({name})[length(time)-1]\nprint {name}_end"
                       for name in OUTPUTS)
    output_loads = "\n".join(f"Cw{name} {name} 0 {{0.15f*wire_scale}}" for name in OUTPUTS)
    return f"""Notoru monitor count at FCW {fcw}, {ctx.corner}
{ctx.includes()}
.options method=trap reltol=1e-3
Vdd vdd 0 {{vdd}}

* MODEL DCO
* A sine at exactly FCW x 250 MHz behind two kit inverters stands in for the
* DCO's CKV buffer. A PULSE would set four breakpoints a period, and the short
* steps after each of them took a third of the run. The gate load stands for
* the counter, TDC and retimer.
Vckv ckv_source 0 sin({{vdd/2}} {{vdd/2}} {fcw * F_REF:.9e} 0 0 -90)
Cckv_source ckv_source 0 {{0.15f*wire_scale}}
{inverter("ckv1", "ckv_source", "ckv_mid", 4)}{inverter("ckv2", "ckv_mid", "ckv", 8)}Nckv_load_n 0 ckv 0 0 nmos_lvt l=20n nfin=4
Nckv_load_p vdd ckv vdd vdd pmos_lvt l=20n nfin=4

* ENABLE
Ven en_source 0 pwl(0 0 0.1n 0 0.13n {{vdd}})
Cen_source en_source 0 {{0.15f*wire_scale}}
{inverter("en1", "en_source", "en_mid", 1)}{inverter("en2", "en_mid", "en", 2)}
* DIVIDERS
Xoutdiv vdd 0 ckv en clkout outdiv
Cclkout clkout 0 50f
Xmondiv vdd 0 clkout en mon mondiv
{inverter("mon_load", "mon", "mon_load_out", 1)}
* REFERENCE CLOCK
Vckr ckr_source 0 pulse(0 {{vdd}} {CKR_DELAY:.6e} 50p 50p 1.95n 4n)
Cckr_source ckr_source 0 {{0.15f*wire_scale}}
{inverter("ckr1", "ckr_source", "ckr_mid", 2)}{inverter("ckr2", "ckr_mid", "ckr", 4)}{inverter("ckr_load", "ckr", "ckr_load_out", 1)}
* MONITOR LOGIC
* Reset is held over the first CKR rise because d_cosim never sees a fall of
* rst_n at time 0, so the flops reset only on that clock edge.
Vreset reset_n 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 20e-12:.6e} {{vdd}})
Creset reset_n 0 {{0.15f*wire_scale}}
Ain [reset_n ckr mon] [dreset_n dckr dmon] to_logic
.model to_logic adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1p fall_delay=1p)
Amonitor [dreset_n dckr dmon] [{digital_nodes}] monitor
.model monitor d_cosim(simulation="{library}" delay=10p)
Aout [{digital_nodes}] [{count_nodes}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)
{output_loads}

.save {" ".join(f"v({name})" for name in OUTPUTS)}
.tran 1p {stop:.6e} 0 {MAX_STEP} uic
.control
run
let tend = time[length(time)-1]
print tend
{finals}
.endc
.end
"""


# MAIN

def block_devices(ctx):
    text = ctx.netlist.read_text()
    return sum(spicerun.flat_devices(text, block) for block in ("outdiv", "mondiv"))


def run_point(ctx, fcw):
    library = build_monitor(ctx, fcw)
    stop = window_end()
    text = deck(ctx, fcw, library, stop)
    log = ctx.run(f"monitor_fcw{fcw}", text, end_time=stop)
    levels = spicerun.measures(log, [f"{name}_end" for name in OUTPUTS])
    result = monitor_result({name: levels[f"{name}_end"] for name in OUTPUTS}, ctx.vdd)
    # The title line starts with N, so it is left out of the count
    body = text.split("\n", 1)[1]
    result["devices"] = spicerun.count_devices(body) + block_devices(ctx)
    return result


def main():
    ctx = spicerun.Context("monitor")
    results = {fcw: run_point(ctx, fcw) for fcw in FCW_POINTS}
    counts = {fcw: r["count"] for fcw, r in results.items()}
    expected = {fcw: expected_count(WINDOW, fcw) for fcw in FCW_POINTS}

    figure = lambda name, value: spicerun.figure("monitor", name, value)
    for fcw in FCW_POINTS:
        tag = f"{fcw * F_REF / 1e9:.1f}".replace(".", "g")
        figure(f"count_{tag}", counts[fcw])
        figure(f"expected_{tag}", expected[fcw])
        figure(f"fail_{tag}", results[fcw]["fail"])
    figure("count_error", count_error(counts, expected))
    figure("devices", max(r["devices"] for r in results.values()))
    figure("sim_seconds", ctx.sim_seconds)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
