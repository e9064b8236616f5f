#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockfit  # noqa: E402
import spicerun  # noqa: E402

# The model fit reads each coarse code 0.2 ns after it is applied. A switch that turns
# off settles more slowly than one that turns on, so the same codes are read again
# after 0.8 ns and the two fits compared.
SETTLES = (0.2e-9, 0.8e-9)


def coarse_fit(ctx, settle):
    segments = [((63, 127, 127), 0.0, 1.6e-9)]
    segments += [((c, 0, 0), settle, blockfit.window_for(c)) for c in blockfit.COARSE_CODES]
    periods, _, _, _ = blockfit.dco_run(ctx, f"coarse_settle_{settle * 1e12:.0f}ps", segments)
    t0, law, weights, _ = blockfit.fit_coarse(blockfit.COARSE_CODES, periods[1:])
    return periods[1:], t0, weights


def main():
    ctx = spicerun.Context("coarse_settle")
    (short_periods, short_t0, short_weights), (long_periods, long_t0, long_weights) = (
        coarse_fit(ctx, settle) for settle in SETTLES)
    for code, a, b in zip(blockfit.COARSE_CODES, short_periods, long_periods):
        print(f"# coarse {code:2d}: {a:8.2f} ps after 0.2 ns, {b:8.2f} ps after 0.8 ns")
    weight_error = max(abs(a - b) / b * 100 for a, b in zip(short_weights, long_weights))
    period_error = max(abs(a - b) / b * 100 for a, b in zip(short_periods, long_periods))
    spicerun.figure("coarse_settle", "weight_error_pct", weight_error)
    spicerun.figure("coarse_settle", "period_error_pct", period_error)
    spicerun.figure("coarse_settle", "t0_shift_ps", long_t0 - short_t0)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, ValueError) as failure:
        print(f"coarse settle check failed: {failure}", file=sys.stderr)
        sys.exit(1)
