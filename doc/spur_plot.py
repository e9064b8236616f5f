import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF_MHZ = 250.0
SAMPLES = 4096
WORDS = ((23 * 128 + 93, "FCW 23 + 93/128"), (20 * 128 + 1, "FCW 20 + 1/128"))


def read_record(folder, corner, code, dither, ripple):
    path = Path(folder) / f"record_{corner}_{code}_{dither}_{ripple}.txt"
    if not path.is_file():
        sys.exit(f"spur_plot: no record {path}")
    try:
        values = np.loadtxt(path, comments="#")
    except ValueError as error:
        sys.exit(f"spur_plot: {path} is garbled ({error})")
    if values.ndim != 1 or values.size != SAMPLES or not np.all(np.isfinite(values)):
        sys.exit(f"spur_plot: {path} holds {values.size} values, not {SAMPLES}")
    return values


# DCO sidebands of each phase line, 20 log10(pi A) for a line of peak amplitude A UI
def sidebands(values):
    centred = values - values.mean()
    amplitude = 2.0 * np.abs(np.fft.rfft(centred))[1:SAMPLES // 2] / SAMPLES
    offset = np.arange(1, SAMPLES // 2) * F_REF_MHZ / SAMPLES
    return offset, 20.0 * np.log10(np.pi * np.maximum(amplitude, 1e-12))


def fraction_mhz(code):
    fraction = code % 128
    return min(fraction, 128 - fraction) * F_REF_MHZ / 128.0


def main(folder, corner="tt", ripple=0):
    figure, axes = plt.subplots(2, 2, figsize=(8.0, 5.0), dpi=110, sharex=True, sharey=True)
    for column, (code, title) in enumerate(WORDS):
        for row, (dither, colour) in enumerate(((0, "C0"), (1, "C3"))):
            axis = axes[row][column]
            offset, level = sidebands(read_record(folder, corner, code, dither, ripple))
            axis.vlines(offset, -120.0, level, colors=colour, linewidth=0.5)
            axis.axvline(fraction_mhz(code), color="black", linestyle=":", linewidth=0.8)
            axis.set_xscale("log")
            axis.set_xlim(0.05, F_REF_MHZ / 2)
            axis.set_ylim(-110.0, -30.0)
            axis.grid(True, which="major", linewidth=0.3)
            axis.set_title(f"{title}, {corner}, dither {'on' if dither else 'off'}, "
                           f"largest {level.max():.1f} dBc", fontsize=8)
        axes[1][column].set_xlabel("offset (MHz), dotted at the fractional offset")
    for row in range(2):
        axes[row][0].set_ylabel("DCO sideband (dBc)")
    figure.suptitle(f"Phase lines in lock, model with the logic (logic bench, 4096 cycles, ripple start {ripple})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "dither_spur.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: spur_plot.py RECORDS")
    main(sys.argv[1])
