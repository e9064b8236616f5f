import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
LEAF_BLOCKS = ["refbuf", "retimer", "dco", "counter", "tdc", "outdiv", "mondiv"]

# Corners as the locked limits give them, for runs outside signoff
CORNERS = {
    "tt": dict(process="TT", vdd=0.7, temp=25, cap_scale=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=125, cap_scale=1.1),
    "ff": dict(process="FF", vdd=0.735, temp=-40, cap_scale=0.9),
    # crossings, run outside signoff by benches/crossings.py
    "ss_cold": dict(process="SS", vdd=0.665, temp=-40, cap_scale=1.1),
    "ff_hot": dict(process="FF", vdd=0.735, temp=125, cap_scale=0.9),
    "ff_hot_low": dict(process="FF", vdd=0.665, temp=125, cap_scale=0.9),
    "tt_cap_low": dict(process="TT", vdd=0.7, temp=25, cap_scale=0.9),
    "tt_cap_high": dict(process="TT", vdd=0.7, temp=25, cap_scale=1.1),
}


class SimError(RuntimeError):
    pass


class Context:
    """Where a bench runs and what it simulates: signoff's corner, or a local one."""

    def __init__(self, bench, corner=None, wire_scale=None, workdir=None):
        self.bench = bench
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.cap_scale = float(os.environ.get("SIGNOFF_CAP_SCALE", "1"))
            self.wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.from_signoff = True
        else:
            self.corner = corner or os.environ.get("CORNER", "tt")
            spec = CORNERS[self.corner]
            self.vdd = spec["vdd"]
            self.temp = spec["temp"]
            self.cap_scale = spec["cap_scale"]
            self.wire_scale = float(wire_scale if wire_scale is not None
                                    else os.environ.get("WIRE_SCALE", "1"))
            tag = self.corner if self.wire_scale == 1 else f"{self.corner}_wire{self.wire_scale:g}"
            runs = Path(os.environ.get("BENCH_ROOT", ROOT / "build" / "bench"))
            self.dir = Path(workdir) if workdir else runs / bench / tag
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(
                f"* {self.corner}\n"
                f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{spec['process']}.pm\n"
                f".temp {self.temp:g}\n"
                f".param vdd={self.vdd:g}\n"
                f".param cap_scale={self.cap_scale:g}\n"
                f".param wire_scale={self.wire_scale:g}\n")
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text("".join(
                (ROOT / "spice" / f"{b}.sp").read_text() + "\n"
                for b in LEAF_BLOCKS if (ROOT / "spice" / f"{b}.sp").exists()))
            self.from_signoff = False
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ngbehavior=hsa\n"
            f"osdi {OSDI}\n")
        self.sim_seconds = 0.0
        self.devices = 0

    def includes(self):
        """Lines that every deck of this bench starts with."""
        return (f".include {self.header}\n"
                f".include {self.netlist}\n"
                f".include {ROOT / 'spice' / 'notoru_top.sp'}\n"
                if (ROOT / "spice" / "notoru_top.sp").exists() else
                f".include {self.header}\n.include {self.netlist}\n")

    def run(self, name, deck, end_time=None, timeout=3600):
        """Run one deck in batch mode and return its log. A run that stops short raises."""
        path = self.dir / f"{name}.sp"
        log = self.dir / f"{name}.log"
        path.write_text(deck)
        start = time.time()
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=self.dir,
                              capture_output=True, text=True, timeout=timeout)
        self.sim_seconds += time.time() - start
        text = proc.stdout + proc.stderr
        log.write_text(text)
        if proc.returncode != 0:
            raise SimError(f"{name}: ngspice exit {proc.returncode}, see {log}")
        for bad in ("timestep too small", "simulation(s) aborted", "Error on line",
                    "doAnalyses: TRAN:", "Transient solution failed", "singular matrix"):
            if bad.lower() in text.lower():
                raise SimError(f"{name}: '{bad}' in {log}")
        if end_time is not None:
            reached = last_time(text)
            if reached is None or reached < 0.999 * end_time:
                raise SimError(f"{name}: transient stopped at {reached} of {end_time} s, see {log}")
        return text


def last_time(text):
    """The end time that a deck's control block printed as 'tend = value'."""
    found = re.findall(r"^tend\s*=\s*([-+0-9.eE]+)", text, re.M)
    return float(found[-1]) if found else None


def measures(text, names):
    """Values of measures and prints by name; a missing or failed one raises."""
    values = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
        failed = re.search(rf"{re.escape(name)}\s.*failed", text, re.I)
        if not hits or failed:
            raise SimError(f"measure {name} failed or missing")
        values[name] = float(hits[-1])
    return values


def read_wrdata(path):
    """Columns of an ngspice wrdata file (time, value pairs) as lists of floats."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            rows.append([float(x) for x in line.split()])
    if not rows:
        raise SimError(f"{path}: no data")
    return rows


def flat_devices(netlist_text, top):
    """BSIM-CMG devices under subcircuit top, counted through every level of instances."""
    bodies = {}
    name = None
    joined = re.sub(r"\n\s*\+", " ", netlist_text)
    for line in joined.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    memo = {}

    def count(cell):
        if cell not in bodies:
            raise SimError(f"subcircuit {cell} is not defined")
        if cell not in memo:
            total = 0
            for words in bodies[cell]:
                head = words[0][0].lower()
                if head == "n":
                    total += 1
                elif head == "x":
                    total += count([w for w in words[1:] if "=" not in w][-1].lower())
            memo[cell] = total
        return memo[cell]

    return count(top.lower())


def count_devices(*texts):
    """BSIM-CMG instance lines in SPICE text, without flattening."""
    return sum(1 for text in texts for line in text.split("\n")
               if re.match(r"^\s*N\w*\s", line, re.I))


def figure(bench, name, value):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
