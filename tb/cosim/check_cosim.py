#!/usr/bin/env python3
import glob
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
RTL = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
WRAPPER = os.path.join(HERE, "notoru_cosim.sv")

TAPS = 48
INPUTS = TAPS + 8
OUTPUTS = 42
BIT_RESET = TAPS + 7
BIT_FREF = TAPS + 6
BIT_CKR = TAPS + 5
BIT_Q2 = TAPS + 4
BIT_MON = TAPS + 3
BIT_S0 = TAPS
T_REF = 4000.0          # ps
TAP_DELAY = 8.0         # ps
RESET_RELEASE = 10500.0  # ps
CYCLES = 24
VDD = 0.7


def read_preset(path):
    values = {}
    for line in open(path):
        line = line.split("//")[0].strip()
        if not line.startswith("localparam"):
            continue
        name, expression = line.split(None, 2)[2].split("=", 1)
        values[name.strip()] = float(eval(expression.strip().rstrip(";")))
    return values


def stimulus(fcw):
    """Return a list of (time_ps, bit_index, value) events for the input vector."""
    period = T_REF / (fcw * (1 + 300e-6))
    start = 137.0
    events = []
    end = T_REF * (CYCLES + 3)

    def level(time):
        if time < start:
            return 0
        return 1 if ((time - start) / period) % 1.0 < 0.5 else 0

    # rst_n
    events.append((0.0, BIT_RESET, 0))
    events.append((RESET_RELEASE, BIT_RESET, 1))

    # ripple counter from state 5, q2 and mon
    count = 5
    events.append((0.0, BIT_Q2, (count >> 2) & 1))
    events.append((0.0, BIT_MON, 0))
    rises = []
    k = 0
    while True:
        rise = start + k * period
        if rise > end:
            break
        rises.append(rise)
        count = (count + 1) % 8
        events.append((rise + 30.0, BIT_Q2, (count >> 2) & 1))
        if k % 8 == 0:
            events.append((rise + 20.0, BIT_MON, (k // 8) % 2))
        k += 1

    # FREF, TDC, retimer and sampled ripple bits
    caught_edges = []
    counts = {}
    count = 5
    for index, rise in enumerate(rises):
        count = (count + 1) % 8
        counts[index] = count
    for n in range(1, CYCLES + 3):
        fref = n * T_REF + 11.0
        events.append((fref, BIT_FREF, 1))
        events.append((fref + T_REF / 2, BIT_FREF, 0))
        for tap in range(TAPS):
            value = level(fref - tap * TAP_DELAY) ^ (tap & 1)
            events.append((fref + 15.0, tap, value))
        caught = math.ceil((fref - start) / period)
        caught_edges.append(caught)
        ckr_rise = start + caught * period + period / 2 + 20.0
        events.append((ckr_rise, BIT_CKR, 1))
        events.append((ckr_rise + T_REF / 2, BIT_CKR, 0))
        s = counts[caught]
        for bit in range(3):
            events.append((ckr_rise + 15.0, BIT_S0 + bit, (s >> bit) & 1))
    events.sort()
    return events, caught_edges


def ckr_rises(events):
    return [time for time, bit, value in events if bit == BIT_CKR and value == 1]


def run_icarus(events, build, include):
    stimulus_file = os.path.join(build, "stimulus.txt")
    with open(stimulus_file, "w") as handle:
        for time, bit, value in events:
            handle.write(f"{int(round(time * 1000))} {bit} {value}\n")
    samples = [int(round((time - 1.0) * 1000)) for time in ckr_rises(events)]
    with open(os.path.join(build, "samples.txt"), "w") as handle:
        for time in samples:
            handle.write(f"{time}\n")
    bench = os.path.join(build, "cosim_reference.sv")
    with open(bench, "w") as handle:
        handle.write("""`timescale 1ps/1fs
module cosim_reference;
    logic [INPUT_MSB:0] i = '0;
    wire  [41:0] o;
    notoru_cosim dut (.i_high(i[INPUT_MSB:32]), .i_low(i[31:0]), .o_high(o[41:21]), .o_low(o[20:0]));
    integer stimulus, samples, status, bit_index, value;
    longint time_fs, sample_fs;
    initial begin
        stimulus = $fopen("stimulus.txt", "r");
        samples = $fopen("samples.txt", "r");
        fork
            while ($fscanf(stimulus, "%d %d %d", time_fs, bit_index, value) == 3) begin
                #((time_fs - $realtime * 1000.0) * 1.0e-3);
                i[bit_index] = value[0];
            end
            while ($fscanf(samples, "%d", sample_fs) == 1) begin
                #((sample_fs - $realtime * 1000.0) * 1.0e-3);
                $display("%0d %b", sample_fs, o);
            end
        join
        $finish;
    end
endmodule
""".replace("INPUT_MSB", str(INPUTS - 1)))
    binary = os.path.join(build, "cosim_reference.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", include, "-o", binary, bench, WRAPPER] + RTL,
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", binary], cwd=build, check=True, capture_output=True, text=True)
    out = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and set(fields[1]) <= set("01xz"):
            out[int(fields[0])] = fields[1]
    return out


def run_ngspice(events, build, library):
    waves = {bit: [(0.0, 0)] for bit in range(INPUTS)}
    for time, bit, value in events:
        if waves[bit][-1][1] != value:
            waves[bit].append((time, value))
    end = max(time for time, _, _ in events) + 1000.0
    lines = ["* d_cosim bit order and clock edge check", ".option noinit"]
    for bit in range(INPUTS):
        points = []
        last = 0
        for time, value in waves[bit]:
            if time > 0:
                points.append(f"{(time - 2.5) * 1e-12:.6e} {last * VDD}")
                points.append(f"{(time + 2.5) * 1e-12:.6e} {value * VDD}")
            else:
                points.append(f"0 {value * VDD}")
            last = value
        body = " ".join(points)
        lines.append(f"vin{bit} in{bit} 0 pwl({body})")
    inputs = " ".join(f"in{bit}" for bit in range(INPUTS - 1, -1, -1))
    digital = " ".join(f"d{bit}" for bit in range(INPUTS - 1, -1, -1))
    outputs = " ".join(f"q{bit}" for bit in range(OUTPUTS - 1, -1, -1))
    analog = " ".join(f"out{bit}" for bit in range(OUTPUTS - 1, -1, -1))
    lines += [
        f"abridge_in [{inputs}] [{digital}] to_digital",
        ".model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)",
        f"acosim [{digital}] [{outputs}] notoru",
        f".model notoru d_cosim simulation=\"{library}\" delay=1p",
        f"abridge_out [{outputs}] [{analog}] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={VDD} t_rise=1p t_fall=1p)",
    ]
    for bit in range(OUTPUTS):
        lines.append(f"rload{bit} out{bit} 0 1meg")
    lines += [
        ".control",
        f"tran 1p {end * 1e-12:.6e} 0 2p",
        "linearize " + " ".join(f"out{bit}" for bit in range(OUTPUTS)),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ngspice_out.txt " + " ".join(f"out{bit}" for bit in range(OUTPUTS)),
        ".endc",
        ".end",
    ]
    deck = os.path.join(build, "cosim_check.cir")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=build, capture_output=True, text=True)
    with open(os.path.join(build, "cosim_check.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    table = os.path.join(build, "ngspice_out.txt")
    if result.returncode != 0 or not os.path.exists(table):
        raise SystemExit("ngspice run failed, see cosim_check.log")
    rows = []
    with open(table) as handle:
        handle.readline()
        for line in handle:
            fields = [float(x) for x in line.split()]
            rows.append(fields)
    if not rows or rows[-1][0] < (end - 100.0) * 1e-12:
        raise SystemExit("ngspice stopped before the end of the run")
    return rows


def sample_ngspice(rows, time_ps):
    step = rows[1][0] - rows[0][0]
    index = min(int(round(time_ps * 1e-12 / step)), len(rows) - 1)
    values = rows[index][1:]
    return "".join("1" if values[bit] > VDD / 2 else "0" for bit in range(OUTPUTS - 1, -1, -1))


def decode(word):
    value = int(word, 2)
    phase = (value >> 22) & 0xfff
    if phase >= 2048:
        phase -= 4096
    return {
        "fine": value & 0x7f, "medium": (value >> 7) & 0x7f, "coarse": (value >> 14) & 0x3f,
        "dco_en": (value >> 20) & 1, "locked": (value >> 21) & 1, "phase": phase / 128.0,
        "rv": (value >> 34) & 0xff,
    }


def main():
    build = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "tb", "cosim")
    build = os.path.abspath(build)
    library = os.path.join(build, "notoru_cosim.so")
    preset = read_preset(os.path.join(build, "notoru_preset.svh"))
    events, caught_edges = stimulus(preset["FCW"])
    reference = run_icarus(events, build, build)
    rows = run_ngspice(events, build, library)

    failures = 0
    samples = [int(round((time - 1.0) * 1000)) for time in ckr_rises(events)]
    if len(reference) != len(samples):
        print(f"FAIL icarus gave {len(reference)} samples of {len(samples)}")
        failures += 1
    mismatches = 0
    for sample in samples:
        expected = reference.get(sample, "")
        seen = sample_ngspice(rows, sample / 1000.0)
        if expected != seen:
            mismatches += 1
            if mismatches <= 5:
                print(f"mismatch at {sample / 1e3:.1f} ps: icarus {expected} ngspice {seen}")
    print(f"cosim.mismatches = {mismatches}")
    failures += mismatches > 0

    # absolute checks on the ngspice side
    words = [(sample / 1000.0, decode(sample_ngspice(rows, sample / 1000.0))) for sample in samples]
    after = [word for time, word in words if time > RESET_RELEASE]

    # The count of the edge caught at CKR rise j shows before rise j + 2.
    offsets = [(word["rv"] - caught_edges[j - 2]) % 256 for j, (time, word) in enumerate(words)
               if time > RESET_RELEASE + 4 * T_REF]
    before = [word for time, word in words if time < RESET_RELEASE]
    checks = {
        "reset words all ones": all(w["coarse"] == 63 and w["medium"] == 127 and w["fine"] == 127
                                    and w["dco_en"] == 1 for w in before),
        "preset taken by the third CKR rise": len(after) > 3 and after[3]["coarse"] == int(preset["PRESET_COARSE"])
        and after[3]["medium"] == int(preset["PRESET_MEDIUM"]),
        "start phase seen": any(abs(w["phase"] - round(preset["PRESET_PHASE"] * 128) / 128) < 1e-9 for w in after[:8]),
        "fine word moves after the start phase": len({w["fine"] for w in after[4:]}) > 1,
        "sampled count follows the caught edge": len(offsets) >= 10 and len(set(offsets)) == 1,
    }
    for name, passed in checks.items():
        print(("PASS " if passed else "FAIL ") + name)
        failures += not passed
    for time, word in words[:12]:
        print(f"  {time / 1000:8.3f} ns coarse {word['coarse']:2d} medium {word['medium']:3d} "
              f"fine {word['fine']:3d} phase {word['phase']:+.3f} en {word['dco_en']} rv {word['rv']:3d}")
    print(f"cosim.failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
