# Generates doc/tuning_tt.png from a DCO run at tt, and doc/lock_tt.png from the
# loop bench's whole-transistor run at tt in the last sign-off run. Run with: make plots
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402
import loop  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402

MID = 64


def tuning():
    ctx = spicerun.Context("plots", corner="tt")
    codes = list(range(0, 64, 3)) + [63]
    segments = [((0, 0, 0), dco.FIRST_SETTLE, 0.6e-9)]
    for coarse in codes:
        segments += [((coarse, 0, MID), 0.25e-9, 1.0e-9), ((coarse, 127, MID), 0.25e-9, 1.0e-9)]
    freqs, _ = dco.run_segments(ctx, "tuning", segments, least=2, max_step=1.5e-12)
    tops, bottoms = freqs[1::2], freqs[2::2]

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    axis.fill_between(codes, [f / 1e9 for f in bottoms], [f / 1e9 for f in tops],
                      alpha=0.35, label="medium 0 to 127")
    axis.plot(codes, [f / 1e9 for f in tops], lw=1)
    axis.plot(codes, [f / 1e9 for f in bottoms], lw=1)
    axis.axhspan(4.0, 6.0, color="grey", alpha=0.15, label="4 to 6 GHz")
    axis.set_yscale("log")
    axis.set_yticks([2, 3, 4, 6, 10, 20])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("coarse code")
    axis.set_ylabel("f (GHz)")
    axis.set_title("DCO bands at tt, schematic (doc/plots.py)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_tt.png")


def lock(folder):
    import json
    import loopmeas
    record = json.loads((Path(folder) / "whole.json").read_text())
    record["edges"] = str(Path(folder) / Path(record["edges"]).name)
    record["logic"] = str(Path(folder) / Path(record["logic"]).name)
    samples, anchor = loopmeas.loop_cycles(record, record["vdd"] / 2, loop.FCW,
                                           round(record["start_phase"] * 128))
    edges = [s["fref"] for s in samples]
    ckv = anchor["ckv_rises"]
    target = loop.FCW * loop.F_REF
    frequency = []
    for start, stop in zip(edges, edges[1:]):
        inside = [t for t in ckv if start <= t < stop]
        frequency.append(((len(inside) - 1) / (inside[-1] - inside[0]) - target) / 1e6)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=110, sharex=True)
    upper.plot([t * 1e9 for t in edges[:-1]], frequency, marker=".", lw=1)
    upper.axhline(0, color="grey", lw=0.8)
    upper.set_ylabel("CKV - FCW F_ref (MHz)")
    upper.set_title("Transistor loop at tt, FCW 23 + 93/128 (bench loop)", fontsize=9)
    lower.plot([t * 1e9 for t in edges], [s["phase"] for s in samples], marker=".", lw=1)
    lower.axhspan(-0.125, 0.125, color="grey", alpha=0.15)
    lower.set_ylabel("phase error (UI)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_tt.png")


if __name__ == "__main__":
    which = sys.argv[1:2] or ["tuning", "lock"]
    if "tuning" in which:
        tuning()
    if "lock" in which:
        # the loop bench's run folder at tt, for example build/signoff/notoru/spec/loop/tt
        lock(sys.argv[2] if len(sys.argv) > 2 else ROOT / "build" / "signoff" / "notoru" / "spec" / "loop" / "tt")
