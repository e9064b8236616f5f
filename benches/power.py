#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockfit  # noqa: E402
import model  # noqa: E402
import modelmeas  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
F_REF = 250e6
TARGET_HZ = 6.0e9
FIRST_FREF = 1.5e-9        # DCO start-up before the first reference edge
WINDOW_CYCLES = 2          # MON divides CKV by 16, so two FREF cycles hold whole MON periods
TAIL = 0.3e-9
MAX_STEP = "3p"
FREQUENCY_TOLERANCE = 0.01
CLKOUT_LOAD = 50e-15
BANKS = (("c", 6), ("m", 7), ("f", 7))

# ACTIVITY RUN
FCW_CODE = 24 * 128
ACTIVITY_CYCLES = 2400     # reference cycles of the model run from reset release
ACTIVITY_AFTER = 512       # reference cycles after lock before the dump opens
GATE_SCOPE = ["power_top", "gate"]
LEAST_DUMP_CYCLES = 256
MISSED_SHARE = 0.01        # activity rows that may miss the netlist
FLOW_RESULTS = Path("results") / "asap7" / "notoru_ctrl" / "base"

# Supply parts as the power budget names them, each from the blocks on its own supply
PARTS = {
    "dco": ["dco"],
    "tdc": ["tdc"],
    "refbuf_retimer": ["refbuf", "retimer"],
    "counter": ["counter"],
    "outdiv": ["outdiv"],
    "mondiv": ["mondiv"],
}


class PowerError(ValueError):
    pass


# SUPPLY AVERAGE

def cycle_average(times, values, start, stop):
    """Mean of a sampled waveform over [start, stop] by the trapezoid rule."""
    if len(times) != len(values) or len(times) < 2:
        raise PowerError("waveform has fewer than two samples or unequal columns")
    if not stop > start:
        raise PowerError(f"empty window {start} to {stop}")
    if times[0] > start or times[-1] < stop:
        raise PowerError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        v0, v1 = values[index - 1], values[index]
        if not all(math.isfinite(x) for x in (t0, t1, v0, v1)):
            raise PowerError(f"non-finite sample near t = {t0}")
        if t1 <= t0:
            raise PowerError(f"time does not increase at sample {index}")
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += 0.5 * (2 * v0 + slope * (low - t0 + high - t0)) * (high - low)
    return area / (stop - start)


def cycle_window(fref_rises, first_after, cycles):
    """Start and end of a window of whole FREF cycles from the first rise at or after
    first_after."""
    if cycles < 1:
        raise PowerError("a window needs at least one cycle")
    later = [t for t in fref_rises if t >= first_after]
    if len(later) < cycles + 1:
        raise PowerError(f"only {len(later)} FREF rises after {first_after:.3e} s, "
                         f"{cycles + 1} needed")
    return later[0], later[cycles]


def supply_power_mw(times, current, vdd, start, stop):
    """Power that a supply source delivers over a window, in mW. An ngspice source
    current is negative while the source delivers power."""
    power = -cycle_average(times, current, start, stop) * vdd * 1e3
    if not power > 0:
        raise PowerError(f"supply absorbs {-power:.4g} mW: current sign or source wrong")
    return power


# FIGURE OF MERIT

def fom_db(sigma_s, power_mw):
    """Jitter-power figure of merit, 10 log10((sigma / 1 s)^2 (P / 1 mW))."""
    if not (sigma_s > 0 and power_mw > 0 and math.isfinite(sigma_s) and math.isfinite(power_mw)):
        raise PowerError(f"figure of merit needs a positive jitter and power, got "
                         f"{sigma_s} s and {power_mw} mW")
    return 10 * math.log10(sigma_s ** 2 * power_mw)


# TRANSISTOR DECK

def codes_from_table(table, target_hz):
    """Bank words that put the fitted DCO model nearest target_hz, with the medium word
    nearest mid-code among the bands that reach it."""
    target = 1e12 / target_hz
    best = None
    for coarse in range(64):
        periods = [blockfit.code_period(table, coarse, medium, 64) for medium in range(128)]
        if not min(periods) <= target <= max(periods):
            continue
        medium = min(range(128), key=lambda m: abs(periods[m] - target))
        if best is None or abs(medium - 64) < abs(best[1] - 64):
            best = (coarse, medium)
    if best is None:
        raise PowerError(f"no band of the fitted DCO reaches {target_hz / 1e9:.3f} GHz")
    coarse, medium = best
    fine = min(range(128), key=lambda f: abs(blockfit.code_period(table, coarse, medium, f)
                                             - target))
    return dict(coarse=coarse, medium=medium, fine=fine,
                frequency_hz=1e12 / blockfit.code_period(table, coarse, medium, fine))


def split_instances(top_text):
    """Instance lines of notoru_top with each block on its own supply net vdd_<block>, and
    vss on ground."""
    joined = re.sub(r"\n\s*\+", " ", top_text)
    lines = []
    for line in joined.split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = words[-1].lower()
        if [w.lower() for w in words[1:3]] != ["vdd", "vss"]:
            raise PowerError(f"instance {words[0]} does not take vdd and vss first")
        lines.append(" ".join([words[0], f"vdd_{cell}", "0"] + words[3:]))
    cells = sorted(line.split()[-1].lower() for line in lines)
    wanted = sorted(cell for blocks in PARTS.values() for cell in blocks)
    if cells != wanted:
        raise PowerError(f"notoru_top holds {cells}, the power parts name {wanted}")
    return lines


def deck(ctx, codes, stop, data):
    supplies = [f"Vdd_{cell} vdd_{cell} 0 {{vdd}}" for blocks in PARTS.values() for cell in blocks]
    words = []
    for bank, width in BANKS:
        code = codes[{"c": "coarse", "m": "medium", "f": "fine"}[bank]]
        for bit in range(width):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            words.append(f"V{bank}{bit} {bank}{bit} 0 {level}")
    instances = split_instances((ROOT / "spice" / "notoru_top.sp").read_text())
    currents = " ".join(f"i(Vdd_{cell})" for blocks in PARTS.values() for cell in blocks)
    return f"""Notoru supply power at {TARGET_HZ / 1e9:.1f} GHz, at {ctx.corner}
{ctx.includes()}
.options method=trap reltol=1e-3

* SUPPLIES
{chr(10).join(supplies)}

* REFERENCE
Vref ref_source 0 pulse(0 {{vdd}} {FIRST_FREF * 1e9:g}n 50p 50p 1.95n 4n)
Rref ref_source ref_in 200
Cref ref_in 0 {{0.15f*wire_scale}}

* ENABLES AND BANK WORDS
Ven dco_en 0 {{vdd}}
{chr(10).join(words)}

* BLOCKS
{chr(10).join(instances)}

* LOADS
Cclkout clkout 0 {CLKOUT_LOAD:g}

.save v(fref) v(ckv) {currents}
.tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP} uic
.control
set wr_singlescale
set numdgt=12
run
let tend = time[length(time)-1]
print tend
wrdata {data} v(fref) v(ckv) {currents}
.endc
.end
"""


def transistor_parts(ctx, codes, log=print, name="power"):
    """Average power of each part over whole FREF cycles at the given bank words."""
    stop = FIRST_FREF + (WINDOW_CYCLES + 1) / F_REF + TAIL
    data = ctx.dir / f"{name}_waves.txt"
    if data.exists():
        data.unlink()
    text = deck(ctx, codes, stop, data.name)
    began = time.time()
    ctx.run(name, text, end_time=stop, timeout=3600)
    seconds = time.time() - began
    cells = [cell for blocks in PARTS.values() for cell in blocks]
    rows = spicerun.read_wrdata(data)
    if any(len(r) != 3 + len(cells) for r in rows):
        raise PowerError(f"{data}: rows do not hold time, FREF, CKV and {len(cells)} currents")
    times = [r[0] for r in rows]
    fref = phase.rising_edges(times, [r[1] for r in rows], ctx.vdd / 2)
    ckv = phase.rising_edges(times, [r[2] for r in rows], ctx.vdd / 2)

    # The first FREF rise comes after the DCO start-up and the window starts there
    start, end = cycle_window(fref, FIRST_FREF, WINDOW_CYCLES)
    inside = [t for t in ckv if start <= t <= end]
    if len(inside) < 3:
        raise PowerError("CKV does not run in the power window")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    if abs(frequency / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise PowerError(f"CKV runs at {frequency / 1e9:.4f} GHz in the power window, off "
                         f"{TARGET_HZ / 1e9:.1f} GHz")
    blocks = {cell: supply_power_mw(times, [r[3 + k] for r in rows], ctx.vdd, start, end)
              for k, cell in enumerate(cells)}
    parts = {part: sum(blocks[cell] for cell in members) for part, members in PARTS.items()}
    for cell in cells:
        log(f"# {cell}: {blocks[cell]:.4f} mW")
    log(f"# window {start * 1e9:.3f} to {end * 1e9:.3f} ns, CKV {frequency / 1e9:.4f} GHz, "
        f"{name} run {seconds:.0f} s")
    devices = spicerun.flat_devices(ctx.netlist.read_text() + (ROOT / "spice" /
                                    "notoru_top.sp").read_text(), "notoru_top")
    ctx.devices = max(ctx.devices, devices)
    return dict(parts=parts, blocks=blocks, ckv_hz=frequency, window=(start, end),
                seconds=seconds, devices=devices)


# LOGIC ACTIVITY

def build_shadow(work, netlist_text, rtl=None):
    """The model bench with the gate-level logic beside it, built with tracing. rtl is the
    folder of the RTL that the netlist was made from."""
    work = Path(work)
    build = work / "verilator_gate"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    inputs, outputs = netlist_ports(netlist_text)
    cells = gate_sources(netlist_text, work / "gate")
    top = work / "gate" / "power_top.sv"
    top.write_text(shadow_top(inputs, outputs, ACTIVITY_AFTER))
    sources = [str(ROOT / "model" / f"{m}.sv") for m in ["notoru_table_pkg"] + model.MODELS]
    sources += sorted(str(path) for path in Path(rtl or ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "tb" / "model_bench.sv"))
    sources += [str(path) for path in cells] + [str(top)]
    environment = dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    # The netlist's own nets are named _N_, which Verilator leaves out of a trace unless
    # told. At -O1 the build and the run together took about two thirds of the time
    # at Verilator's default -Os, whose build alone took 14 minutes.
    proc = subprocess.run(["verilator", "--binary", "--timing", "--trace", "--trace-underscore",
                           "-j", "4", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1",
                           "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                           "--top-module", "power_top", "-I" + str(ROOT / "tb"),
                           "--Mdir", str(build), "-o", "power_top"] + sources,
                          capture_output=True, text=True, env=environment, timeout=3600)
    (build / "verilator.log").write_text(proc.stdout + proc.stderr)
    binary = build / "power_top"
    if proc.returncode != 0 or not binary.exists():
        raise PowerError(f"the gate-level model bench did not build, see {build / 'verilator.log'}")
    return binary


def vcd_activity(path, scope):
    """Transitions per second and duty of every bit of every wire under scope (a list of
    module names from the top), over the span from the first to the last time stamp.
    Names below the scope join their levels with dots, as a flattened netlist names them,
    and bits of a vector are name[i]. The first value of a bit sets its state and is not
    a transition. A bit that reads x or z, or a file that ends in its header, fails."""
    scale = None
    stack = []
    bits = {}          # id -> list of (name, index in the value string counted from the msb)
    widths = {}
    text = Path(path).read_text()
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise PowerError(f"{path}: no $enddefinitions")
    tokens = header.split()
    position = 0
    while position < len(tokens):
        word = tokens[position]
        if word == "$timescale":
            unit = "".join(tokens[position + 1:tokens.index("$end", position)])
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", unit)
            if not match:
                raise PowerError(f"{path}: timescale {unit} not understood")
            scale = int(match.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9,
                                            "ps": 1e-12, "fs": 1e-15}[match.group(2)]
        elif word == "$scope":
            stack.append(tokens[position + 2])
        elif word == "$upscope":
            if not stack:
                raise PowerError(f"{path}: $upscope without a scope")
            stack.pop()
        elif word == "$var":
            end = tokens.index("$end", position)
            kind, width, code, reference = tokens[position + 1:position + 5]
            extent = "".join(tokens[position + 5:end])
            if kind in ("wire", "reg", "logic") and stack[:len(scope)] == list(scope) \
                    and len(stack) >= len(scope):
                name = ".".join(stack[len(scope):] + [reference])
                width = int(width)
                range_match = re.fullmatch(r"\[(-?\d+):(-?\d+)\]", extent)
                if range_match:
                    high, low = int(range_match.group(1)), int(range_match.group(2))
                    step = -1 if high >= low else 1
                    indices = list(range(high, low + step, step))
                    if len(indices) != width:
                        raise PowerError(f"{path}: {reference} {extent} is not {width} bits")
                    names = [f"{name}[{i}]" for i in indices]
                elif width == 1:
                    names = [name + extent]
                else:
                    raise PowerError(f"{path}: vector {reference} has no range")
                widths[code] = width
                bits.setdefault(code, []).extend((n, k) for k, n in enumerate(names))
            position = end
        position += 1
    if scale is None:
        raise PowerError(f"{path}: no timescale")
    if not bits:
        raise PowerError(f"{path}: no wire under scope {'.'.join(scope)}")

    # VALUE CHANGES
    state = {}         # (code, index) -> [value, since, transitions, high time]
    first = last = None
    now = None
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        head = line[0]
        if head == "#":
            now = int(line[1:])
            if first is None:
                first = now
            elif now < last:
                raise PowerError(f"{path}: time goes back at #{now}")
            last = now
            continue
        if now is None:
            raise PowerError(f"{path}: value before the first time stamp")
        if head in "bB":
            value, code = line[1:].split()
        elif head in "rR":
            continue
        elif head in "01xzXZ":
            value, code = head, line[1:]
        else:
            raise PowerError(f"{path}: line '{line[:40]}' not understood")
        if code not in bits:
            continue
        width = widths[code]
        value = value.lower()
        if len(value) < width:
            value = value.rjust(width, "0")
        for index in range(width):
            level = value[index]
            if level not in "01":
                raise PowerError(f"{path}: bit {index} of {code} reads {level} at #{now}")
            key = (code, index)
            record = state.get(key)
            if record is None:
                state[key] = [level, now, 0, 0]
                continue
            if record[0] == "1":
                record[3] += now - record[1]
            if level != record[0]:
                record[2] += 1
            record[0], record[1] = level, now
    if first is None or last <= first:
        raise PowerError(f"{path}: no time span")
    span = (last - first) * scale
    activity = {}
    for code, names in bits.items():
        for name, index in names:
            record = state.get((code, index))
            if record is None:
                raise PowerError(f"{path}: {name} has no value")
            high = record[3] + (last - record[1] if record[0] == "1" else 0)
            activity[name] = (record[2] / span, high * scale / span)
    return activity, span


def activity_tcl(activity):
    """Tcl list of {name transitions_per_second duty} rows for flow/power.tcl."""
    rows = [f"{{{name} {density:.6e} {duty:.6f}}}"
            for name, (density, duty) in sorted(activity.items())]
    return "set activities {\n" + "\n".join(rows) + "\n}\n"


# OPENSTA

POWER_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(.*)$")


def parse_report_power(text):
    """Internal, switching, leakage and total power in W of each group of an OpenSTA
    report_power table. A missing Total row, a value that is not a number, or a total
    that is not the sum of its parts fails."""
    groups = {}
    for line in text.split("\n"):
        match = POWER_ROW.match(line.strip())
        if not match:
            continue
        fields = match.group(2).split()
        if len(fields) < 4:
            raise PowerError(f"power row '{line.strip()}' has fewer than four values")
        try:
            values = [float(x) for x in fields[:4]]
        except ValueError:
            raise PowerError(f"power row '{line.strip()}' holds a value that is not a number")
        if not all(math.isfinite(v) and v >= 0 for v in values):
            raise PowerError(f"power row '{line.strip()}' holds a negative or undefined value")
        groups[match.group(1).lower()] = dict(zip(("internal", "switching", "leakage", "total"),
                                                  values))
    if "total" not in groups:
        raise PowerError("report_power printed no Total row")
    total = groups["total"]
    parts = total["internal"] + total["switching"] + total["leakage"]
    if abs(parts - total["total"]) > 1e-3 * total["total"] + 1e-12:
        raise PowerError(f"total {total['total']:.4e} W is not internal plus switching plus "
                         f"leakage ({parts:.4e} W)")
    return groups


def parse_annotation(text):
    """Rows, ports, nets and names not found from the activity line of flow/power.tcl."""
    found = re.findall(r"^activity rows (\d+), ports (\d+), nets (\d+), not found (\d+)\s*$",
                       text, re.M)
    if len(found) != 1:
        raise PowerError("the power script printed no activity line")
    rows, ports, nets, missed = (int(x) for x in found[0])
    if ports + nets + missed != rows:
        raise PowerError("activity rows do not add up")
    return dict(rows=rows, ports=ports, nets=nets, missed=missed)


def tt_libraries(listing):
    """Typical-corner Liberty files from the flow's list, one path a line."""
    paths = [Path(line.strip()) for line in listing.split("\n") if line.strip()]
    if not paths:
        raise PowerError("the flow's typical Liberty list is empty")
    for path in paths:
        if "_TT_" not in path.name or not path.exists():
            raise PowerError(f"{path} is not a typical-corner Liberty file on this machine")
    return paths



# GATE-LEVEL SHADOW

# Verilator has no UDP tables, and the kit's flop models are built on them, so the
# sequential cells that the flow places get behavioural models here. Each flop output
# moves 1 fs after its clock, so that no flop behind a clock buffer sees its neighbour's
# new output at its own edge. A longer delay moves samples that the RTL takes within it
# of another clock's edge, and the netlist then leaves the RTL. Every flop starts at 0,
# as the RTL's do in Verilator.
FLOP_MODELS = {
    "DFFASRHQNx1": """module {name} (QN, D, RESETN, SETN, CLK);
    output reg QN = 1'b1;
    input D, RESETN, SETN, CLK;
    always @(posedge CLK or negedge RESETN or negedge SETN)
        if (!RESETN) QN <= #0.001 1'b1;
        else if (!SETN) QN <= #0.001 1'b0;
        else QN <= #0.001 ~D;
endmodule
""",
    "DFFHQNx1": """module {name} (QN, D, CLK);
    output reg QN = 1'b1;
    input D, CLK;
    always @(posedge CLK) QN <= #0.001 ~D;
endmodule
""",
    "DFFHQx4": """module {name} (Q, D, CLK);
    output reg Q = 1'b0;
    input D, CLK;
    always @(posedge CLK) Q <= #0.001 D;
endmodule
""",
    "DFFLQx4": """module {name} (Q, D, CLK);
    output reg Q = 1'b0;
    input D, CLK;
    always @(negedge CLK) Q <= #0.001 D;
endmodule
""",
}
for _size in ("x2", "x3"):
    FLOP_MODELS["DFFHQN" + _size] = FLOP_MODELS["DFFHQNx1"]
COMBINATIONAL_GROUPS = ("AO", "INVBUF", "OA", "SIMPLE")
PORT = re.compile(r"^\s*(input|output)\s+(?:\[\d+:\d+\]\s+)?(\w+)\s*;", re.M)


def netlist_ports(netlist_text):
    """Input and output port names of the netlist's module, in order."""
    found = PORT.findall(netlist_text)
    inputs = [name for direction, name in found if direction == "input"]
    outputs = [name for direction, name in found if direction == "output"]
    if not inputs or not outputs:
        raise PowerError("the netlist declares no ports")
    return inputs, outputs


def gate_sources(netlist_text, work):
    """The netlist renamed notoru_ctrl_gate and the cell models it needs, written
    into work for Verilator."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    renamed, count = re.subn(r"^module\s+notoru_ctrl\s*\(", "module notoru_ctrl_gate (",
                             netlist_text, flags=re.M)
    if count != 1:
        raise PowerError("the netlist holds no module notoru_ctrl")
    (work / "notoru_ctrl_gate.v").write_text(renamed)
    used = set(re.findall(r"^\s*(\w+_ASAP7_75t_\w+)\s+\S+\s*\(", renamed, re.M))
    flavours = {name.rsplit("_", 1)[1] for name in used}
    if flavours != {"R"}:
        raise PowerError(f"cell models are kept for RVT only, the netlist uses {sorted(flavours)}")
    folder = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "verilog" / "stdcell"
    sources, defined = [], set()
    for group in COMBINATIONAL_GROUPS:
        found = sorted(folder.glob(f"asap7sc7p5t_{group}_RVT_TT_*.v"))
        if len(found) != 1:
            raise PowerError(f"{len(found)} {group} cell model files in {folder}")
        text = re.sub(r"^primitive\b.*?^endprimitive\b", "", found[0].read_text(), flags=re.M | re.S)
        text = "/*verilator tracing_off*/\n" + text
        copy = work / found[0].name
        copy.write_text(text)
        sources.append(copy)
        defined |= set(re.findall(r"^module\s+(\w+)", text, re.M))
    # taps, fillers and decaps carry no logic, and the kit gives them empty modules
    empty = folder / "empty.v"
    if not empty.exists():
        raise PowerError(f"no {empty}")
    sources.append(empty)
    defined |= set(re.findall(r"^module\s+(\w+)", empty.read_text(), re.M))
    flops = []
    for name in sorted(used - defined):
        base = name[:-len("_ASAP7_75t_R")]
        if base not in FLOP_MODELS:
            raise PowerError(f"no model for cell {name}")
        flops.append(FLOP_MODELS[base].format(name=name))
    (work / "flops.v").write_text("/*verilator tracing_off*/\n" + "\n".join(flops))
    sources.append(work / "flops.v")
    sources.append(work / "notoru_ctrl_gate.v")
    return sources


def shadow_top(inputs, outputs, after):
    """A top that runs the model bench with the gate-level logic beside its RTL logic, fed the
    same inputs by name. It dumps the gate-level logic after lock and counts the reference
    cycles in which the two disagree on an output."""
    declarations = "\n".join(f"    wire [$bits(bench.{name})-1:0] gate_{name};" for name in outputs)
    compare = " ||\n            ".join(f"gate_{name} !== bench.{name}" for name in outputs)
    show = "".join(f" {name} %h/%h" for name in outputs)
    values = "".join(f", gate_{name}, bench.{name}" for name in outputs)
    inputs = ",\n".join(f"        .{name}(bench.{name})" for name in inputs)
    outputs = ",\n".join(f"        .{name}(gate_{name})" for name in outputs)
    return f"""module power_top;
    model_bench bench ();

{declarations}

    notoru_ctrl_gate gate (
{inputs},
{outputs}
    );

    int mismatches = 0;
    int compared = 0;
    bit reset_seen = 1'b0;
    always @(negedge bench.rst_n) reset_seen = 1'b1;
    always @(posedge bench.fref) if (reset_seen && bench.rst_n) begin
        compared = compared + 1;
        if ({compare}) begin
            if (mismatches == 0) $display("first mismatch at %0t:{show}", $realtime{values});
            mismatches = mismatches + 1;
        end
    end

    initial begin
        string path;
        if ($value$plusargs("gate_vcd=%s", path)) begin
            wait (bench.locked);
            repeat ({after}) @(posedge bench.fref);
            $dumpfile(path);
            $dumpvars(0, gate);
        end
    end

    final $display("gate_mismatches = %0d of %0d", mismatches, compared);
endmodule
"""


# LOGIC

class Synthesis:
    """The stock flow's synthesis at the slow corner, started in the background into work so
    that a bench can measure other things meanwhile. Benches share no results, so the power
    synthesises its own netlist rather than taking the flow bench's routed one. It has no
    clock tree and no extracted wires."""

    def __init__(self, work):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.began = time.time()
        self.log_path = self.work / "run_flow.log"
        self.out = open(self.log_path, "w")
        self.proc = subprocess.Popen(["bash", str(ROOT / "flow" / "run_flow.sh"), str(self.work), "synth"],
                                     stdout=self.out, stderr=subprocess.STDOUT)

    def netlist(self, log=print):
        """Waits for the synthesis and returns its netlist and its time in seconds."""
        try:
            code = self.proc.wait(timeout=max(1, 3600 - (time.time() - self.began)))
        finally:
            self.stop()
        if code != 0:
            raise PowerError(f"synthesis failed, see {self.log_path}")
        netlist = self.work / FLOW_RESULTS / "1_2_yosys.v"
        if not netlist.exists() or netlist.stat().st_size == 0:
            raise PowerError(f"synthesis wrote no {netlist}")
        seconds = time.time() - self.began
        log(f"# synthesis: {seconds:.0f} s")
        return netlist, seconds

    def stop(self):
        """Ends the synthesis if it still runs, and closes its log."""
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        self.out.close()


def locked_activity(work, table_path, netlist_text, log=print, rtl=None):
    """Activity of every net of the gate-level logic in the locked model run at FCW 24."""
    began = time.time()
    binary = build_shadow(work, netlist_text, rtl)
    build_seconds = time.time() - began
    log(f"# gate-level model bench built in {build_seconds:.0f} s")
    dump = Path(work) / "locked.vcd"
    records = Path(work) / "activity_records.txt"
    for path in (dump, records):
        if path.exists():
            path.unlink()
    command = [str(binary), f"+table={table_path}", f"+out={records}", "+mode=settle",
               f"+fcw={FCW_CODE}", f"+cycles={ACTIVITY_CYCLES}", f"+gate_vcd={dump}"]
    began = time.time()
    proc = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    text = proc.stdout + proc.stderr
    (Path(work) / "activity_run.log").write_text(text)
    if proc.returncode != 0 or not records.exists():
        raise PowerError(f"the activity run failed, see {Path(work) / 'activity_run.log'}")
    status = modelmeas.parse_records(records.read_text())["S"]
    if not status or not status[-1]["locked"]:
        raise PowerError("the activity run was not locked at its end")
    found = re.findall(r"^gate_mismatches = (\d+) of (\d+)\s*$", text, re.M)
    if len(found) != 1 or int(found[0][1]) < ACTIVITY_CYCLES // 2:
        raise PowerError("the activity run printed no comparison of the gate-level logic")
    if int(found[0][0]) != 0:
        raise PowerError(f"the gate-level logic left the RTL in {found[0][0]} reference cycles")
    if not dump.exists():
        raise PowerError("the activity run never opened its dump, so it never locked")
    activity, span = vcd_activity(dump, GATE_SCOPE)
    if span * F_REF < LEAST_DUMP_CYCLES:
        raise PowerError(f"the dump holds {span * F_REF:.0f} reference cycles, fewer than "
                         f"{LEAST_DUMP_CYCLES}")
    run_seconds = time.time() - began
    log(f"# activity: {len(activity)} nets over {span * 1e6:.2f} us of the locked loop, "
        f"run {run_seconds:.0f} s, gate-level logic equal to the RTL in all "
        f"{found[0][1]} reference cycles")
    return activity, dict(span=span, build_seconds=build_seconds, run_seconds=run_seconds)


def logic_work(ctx):
    return ctx.dir / "logic"


def start_synthesis(ctx):
    """Starts the logic's synthesis for logic_power in the background."""
    return Synthesis(logic_work(ctx) / "flow")


def logic_power(ctx, table_path, log=print, synthesis=None):
    """Power of the synthesised logic at the typical corner, with the locked model's activity,
    on the cells' pin loads. synthesis is one that start_synthesis began, or None to run it
    here."""
    work = logic_work(ctx)
    work.mkdir(parents=True, exist_ok=True)
    netlist, flow_seconds = (synthesis or start_synthesis(ctx)).netlist(log)
    activity, run = locked_activity(work, table_path, netlist.read_text(), log)
    activity_file = work / "activity.tcl"
    activity_file.write_text(activity_tcl(activity))
    libraries = tt_libraries((work / "flow" / "libs_typical.txt").read_text())
    environment = dict(os.environ, NOTORU_POWER_LIBS=" ".join(str(p) for p in libraries),
                       NOTORU_POWER_NETLIST=str(netlist), NOTORU_POWER_SPEF="",
                       NOTORU_POWER_ACTIVITY=str(activity_file))
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                           str(ROOT / "flow" / "power.tcl")],
                          capture_output=True, text=True, env=environment, cwd=work,
                          timeout=1200)
    text = proc.stdout + proc.stderr
    (work / "power_sta.log").write_text(text)
    if proc.returncode != 0 or re.search(r"^Error", text, re.M):
        raise PowerError(f"OpenSTA failed, see {work / 'power_sta.log'}")
    groups = parse_report_power(text)
    annotation = parse_annotation(text)
    log(f"# activity rows {annotation['rows']}: {annotation['ports']} ports, "
        f"{annotation['nets']} nets, {annotation['missed']} not in the netlist")
    if annotation["missed"] > MISSED_SHARE * annotation["rows"]:
        raise PowerError(f"{annotation['missed']} of {annotation['rows']} activity rows name "
                         "no net of the netlist")
    return dict(mw=groups["total"]["total"] * 1e3, groups=groups, annotation=annotation,
                flow_seconds=flow_seconds, **run)


# BENCH

def measure(ctx, table_path=None, log=print, synthesis=None):
    """Every part of the power at 6.0 GHz in mW, and their sum as power_mw. The bank words
    and the logic's activity come from the table at ctx's corner. The transistor run and
    the logic's synthesis, activity run and OpenSTA are independent, so they run side by
    side, each on one core."""
    table_path = Path(table_path) if table_path else ROOT / "tb" / "tables" / f"{ctx.corner}.txt"
    codes = codes_from_table(blockfit.read_table(table_path), TARGET_HZ)
    log(f"# words {codes['coarse']}/{codes['medium']}/{codes['fine']}, "
        f"{codes['frequency_hz'] / 1e9:.4f} GHz on the table")
    synthesis = synthesis or start_synthesis(ctx)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            logic_future = pool.submit(logic_power, ctx, table_path, log, synthesis)
            transistors = transistor_parts(ctx, codes, log)
            logic = logic_future.result()
    finally:
        synthesis.stop()
    figures = {f"power_{part}_mw": value for part, value in transistors["parts"].items()}
    figures["power_logic_mw"] = logic["mw"]
    figures["power_mw"] = sum(transistors["parts"].values()) + logic["mw"]
    figures["power_ckv_ghz"] = transistors["ckv_hz"] / 1e9
    figures["power_run_seconds"] = transistors["seconds"]
    figures["power_devices"] = transistors["devices"]
    figures["power_flow_seconds"] = logic["flow_seconds"]
    figures["power_gate_build_seconds"] = logic["build_seconds"]
    figures["power_gate_run_seconds"] = logic["run_seconds"]
    return figures


def transistors_only(ctx, log=print):
    """The transistor parts alone, without the stock flow and the logic."""
    table_path = ROOT / "tb" / "tables" / f"{ctx.corner}.txt"
    codes = codes_from_table(blockfit.read_table(table_path), TARGET_HZ)
    transistors = transistor_parts(ctx, codes, log)
    figures = {f"power_{part}_mw": value for part, value in transistors["parts"].items()}
    figures["power_transistors_mw"] = sum(transistors["parts"].values())
    figures["power_ckv_ghz"] = transistors["ckv_hz"] / 1e9
    figures["power_devices"] = transistors["devices"]
    return figures


def main():
    started = time.time()
    parser = argparse.ArgumentParser(description="power at 6.0 GHz")
    parser.add_argument("--transistors", action="store_true",
                        help="only the transistor run, without the stock flow and the logic")
    options = parser.parse_args()
    ctx = spicerun.Context("power")
    if ctx.corner != "tt":
        print(f"note: the specification states power at tt, running {ctx.corner}")
    log = lambda text: print(text, file=sys.stderr)
    figures = transistors_only(ctx, log) if options.transistors else measure(ctx, log=log)
    for name, value in figures.items():
        spicerun.figure("power", name, value)
    spicerun.figure("power", "devices", figures["power_devices"])
    spicerun.figure("power", "sim_seconds", ctx.sim_seconds)
    spicerun.figure("power", "bench_seconds", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, ValueError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"power bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
