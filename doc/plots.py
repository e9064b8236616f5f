# Generates doc/tuning.png from DCO runs at tt, ss and ff, doc/lock_tt.png from the loop
# bench's whole-transistor run at tt and doc/lock_corners.png from its ss and ff runs in
# the last sign-off run, and doc/phase_noise_tt.png from the model bench's phase_noise.csv
# at tt. Run with: make plots
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402
import jitter  # noqa: E402
import loop  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402

MID = 64


def tuning_bands(corner):
    ctx = spicerun.Context("plots", corner=corner)
    codes = list(range(0, 64, 3)) + [63]
    segments = [((0, 0, 0), dco.FIRST_SETTLE, 0.6e-9)]
    for coarse in codes:
        window = 2.0e-9 if coarse >= 45 else 1.0e-9      # ss bottom band near 1.4 GHz
        segments += [((coarse, 0, MID), 0.25e-9, window), ((coarse, 127, MID), 0.25e-9, window)]
    freqs, _ = dco.run_segments(ctx, f"tuning_{corner}", segments, least=2, max_step=1.5e-12)
    return codes, freqs[1::2], freqs[2::2]


def tuning(corners=("tt", "ss", "ff")):
    figure, axis = plt.subplots(figsize=(5.5, 3.8), dpi=110)
    for corner, colour in zip(corners, ("C0", "C3", "C2")):
        codes, tops, bottoms = tuning_bands(corner)
        axis.fill_between(codes, [f / 1e9 for f in bottoms], [f / 1e9 for f in tops],
                          color=colour, alpha=0.3, label=f"{corner}, medium 0 to 127")
    axis.axhspan(4.0, 6.0, color="grey", alpha=0.15, label="4 to 6 GHz")
    axis.set_yscale("log")
    axis.set_yticks([1.5, 2, 3, 4, 6, 10, 20])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("coarse code (fine 64)")
    axis.set_ylabel("f (GHz)")
    axis.set_title("DCO bands, schematic (doc/plots.py tuning)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning.png")


def transistor_cycles(folder, name):
    import json
    import loopmeas
    record = json.loads((Path(folder) / f"{name}.json").read_text())
    record["edges"] = str(Path(folder) / Path(record["edges"]).name)
    record["logic"] = str(Path(folder) / Path(record["logic"]).name)
    samples, anchor = loopmeas.loop_cycles(record, record["vdd"] / 2, loop.FCW,
                                           round(record["start_phase"] * 128))
    return record, samples, anchor


def lock(folder):
    record, samples, anchor = transistor_cycles(folder, "whole")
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


def model_settling(folder):
    """Phase errors of the loop bench's settling run on the fitted models."""
    import modelmeas
    import model
    found = sorted((Path(folder) / "model" / "preset").glob("preset_*.txt"))
    if len(found) != 1:
        raise SystemExit(f"expected one settling run under {folder}/model/preset")
    records = modelmeas.parse_records(found[0].read_text())
    words = next(p[1:] for p in records["P"] if p[1:] != (63, MID, MID))
    result = model.preset_trajectory(records, words, loop.FCW, loop.START_PHASE_UI, 16)
    changed = next(k for k, w in enumerate(result["fine_words"]) if w != result["fine_words"][0])
    start = changed - 3
    return [e - result["errors"][start] + loop.START_PHASE_UI for e in result["errors"][start:]]


def lock_corners(folders):
    """Ten-cycle transistor runs and settling runs on the models at ss and ff."""
    figure, axes = plt.subplots(1, len(folders), figsize=(7.0, 3.0), dpi=110, sharey=True)
    for axis, (corner, folder) in zip(axes, folders.items()):
        _, samples, _ = transistor_cycles(folder, "short")
        settling = model_settling(folder)
        axis.plot(range(len(settling)), settling, lw=1, label="fitted models")
        axis.plot(range(len(samples)), [s["phase"] for s in samples], marker=".", lw=1,
                  label="transistors")
        axis.axhspan(-0.125, 0.125, color="grey", alpha=0.15)
        axis.set_title(f"{corner}, FCW 23 + 93/128 (bench loop)", fontsize=9)
        axis.set_xlabel("reference cycle")
    axes[0].set_ylabel("phase error (UI)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_corners.png")


def phase_noise(path):
    rows = jitter.read_csv(path)
    frequencies = [r["frequency_hz"] for r in rows]
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for key, label, style in (("dco_free_dbc", "DCO alone", ":"), ("dco_dbc", "DCO in the loop", "-"),
                              ("tdc_dbc", "TDC quantisation", "-"), ("fine_dbc", "fine-bank quantisation", "-"),
                              ("total_dbc", "sum", "-")):
        axis.semilogx(frequencies, [r[key] for r in rows], style, lw=1.6 if key == "total_dbc" else 1,
                      label=label)
    axis.set_xlim(frequencies[0], frequencies[-1])
    axis.set_ylim(-180, max(r["dco_free_dbc"] for r in rows) + 5)
    axis.set_xlabel("offset from 6.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Phase noise estimate at tt, ISF and .noise, model loop (bench model)", fontsize=9)
    axis.grid(True, which="major", lw=0.4)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "phase_noise_tt.png")


if __name__ == "__main__":
    if sys.argv[1:2] == ["phase-noise"]:
        # the model bench's run folder at tt, for example build/signoff/notoru/spec/model/tt
        phase_noise(sys.argv[2] if len(sys.argv) > 2 else
                    ROOT / "build" / "signoff" / "notoru" / "spec" / "model" / "tt" / "phase_noise.csv")
        sys.exit(0)
    which = sys.argv[1:2] or ["tuning", "lock", "lock-corners"]
    if "tuning" in which:
        tuning()
    # the loop bench's run folders, for example build/signoff/notoru/spec/loop
    runs = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "signoff" / "notoru" / "spec" / "loop"
    if "lock" in which:
        lock(runs / "tt")
    if "lock-corners" in which:
        lock_corners({corner: runs / corner for corner in ("ss", "ff")})
