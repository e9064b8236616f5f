#!/usr/bin/env python3
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blockfit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def raises(function, *args):
    try:
        function(*args)
    except ValueError:
        return True
    return False


# PERIOD LAW
# T = t0 + X (1 - law t0 / T): at t0 = 60, law = 0.2, X = 40 the period solves
# T^2 - 100 T + 480 = 0, so T = 50 + sqrt(2020).
assert abs(blockfit.law_period(60.0, 0.2, 40.0) - (50 + math.sqrt(2020))) < 1e-12
assert abs(blockfit.law_period(60.0, 0.0, 40.0) - 100.0) < 1e-12
for load in (0.01, 3.0, 400.0):
    period = blockfit.law_period(60.0, 0.2, load)
    assert abs(blockfit.law_load(60.0, 0.2, period) - load) < 1e-9 * max(1, load)
assert raises(blockfit.law_load, 60.0, 1.5, 70.0)

# TABLE MIRROR OF THE DCO MODEL
table = blockfit.read_table(CASES / "table_good.txt")
period = blockfit.code_period(table, 5, 3, 64)
t0, law = 60.0, 0.02
loads = [blockfit.law_load(t0, law, t0 + w) for w in (6.0, 25.0, 0.1, 0.2, 0.8)]
assert abs(period - blockfit.law_period(t0, law, sum(loads))) < 1e-12
assert abs(blockfit.code_period(table, 1, 0, 0) - 66.0) < 1e-9       # a bit alone adds its weight
assert raises(blockfit.code_period, table, 64, 0, 0)


# PER-BIT WEIGHT FITS
def synthetic(t0, law, coarse, medium, fine):
    return {"t0_ps": t0, "law": law, "coarse_ps": coarse, "medium_ps": medium, "fine_ps": fine}


coarse = [4.8, 9.7, 20.2, 41.9, 87.6, 181.6]
medium = [0.117, 0.231, 0.459, 0.908, 1.83, 3.68, 7.50]
fine = [0.0146, 0.0285, 0.0566, 0.113, 0.226, 0.456, 0.913]
truth = synthetic(59.8, 0.208, coarse, medium, fine)
codes = blockfit.COARSE_CODES
periods = [blockfit.code_period(truth, c, 0, 0) for c in codes]
t0, law, weights, rms = blockfit.fit_coarse(codes, periods)
assert abs(t0 - 59.8) < 1e-6 and abs(law - 0.208) < 1e-6 and rms < 1e-6, (t0, law, rms)
assert all(abs(a - b) < 1e-6 for a, b in zip(weights, coarse)), weights

# a bit with twice its weight is found as such
doubled = synthetic(59.8, 0.208, coarse[:3] + [2 * coarse[3]] + coarse[4:], medium, fine)
t0, law, weights, _ = blockfit.fit_coarse(codes, [blockfit.code_period(doubled, c, 0, 0) for c in codes])
assert abs(weights[3] - 2 * coarse[3]) < 1e-6

assert raises(blockfit.fit_coarse, codes[:8], periods[:8])
assert raises(blockfit.fit_coarse, [c for c in codes if c != 4], [p for c, p in zip(codes, periods) if c != 4])
assert raises(blockfit.fit_coarse, codes, periods[:-1] + [float("nan")])

# bank bits around mid-code, with a slow linear drift that the base revisits cancel
base = 24
bank = blockfit.bank_codes(base)
assert bank[0] == (24, 64, 64) and (24, 63, 64) in bank and (24, 64, 63) in bank and (24, 65, 64) in bank
drift = 1e-4
bank_periods = [blockfit.code_period(truth, *c) * (1 + drift * k) for k, c in enumerate(bank)]
got_medium, got_fine = blockfit.fit_bank(59.8, 0.208, bank, bank_periods)
for got, want in zip(got_medium + got_fine, medium + fine):
    assert abs(got / want - 1) < 2e-3, (got, want)
# a weak carry shows in bit 6 alone
weak = synthetic(59.8, 0.208, coarse, medium[:6] + [medium[6] - 0.5 * medium[0]], fine)
got_medium, _ = blockfit.fit_bank(59.8, 0.208, bank, [blockfit.code_period(weak, *c) for c in bank])
assert abs(got_medium[6] - weak["medium_ps"][6]) < 1e-6 and abs(got_medium[0] - medium[0]) < 1e-6
swapped = list(bank)
swapped[1], swapped[2] = swapped[2], swapped[1]
got_medium, _ = blockfit.fit_bank(59.8, 0.208, swapped, bank_periods)
assert abs(got_medium[4] - medium[5]) < 0.01 and abs(got_medium[5] - medium[4]) < 0.01

assert raises(blockfit.fit_bank, 59.8, 0.208, bank[:-1], bank_periods[:-1])
assert raises(blockfit.fit_bank, 59.8, 0.208, bank, bank_periods[:-1])
broken = list(bank)
broken[3] = (base, 67, 64)
assert raises(blockfit.fit_bank, 59.8, 0.208, broken, bank_periods)
missing = [c for c in bank if c != (base, 64, 63)]
assert raises(blockfit.fit_bank, 59.8, 0.208, missing, [p for c, p in zip(bank, bank_periods) if c != (base, 64, 63)])

# DUTY CYCLE
rises = [k * 200.0 for k in range(10)]
assert abs(blockfit.duty_cycle(rises, [r + 90.0 for r in rises]) - 0.45) < 1e-12
assert raises(blockfit.duty_cycle, rises, [r + 90.0 for r in rises[::2]])

# RETIMER SETUP
# CKV rises every 100 ps; a rise catches FREF when it comes at least 7 ps after it.
ckv = [100.0 * k for k in range(200)]
offsets = [0.5 + 3.1 * k for k in range(32)]
frefs = [1000.0 + 400.0 * k + offsets[k] for k in range(32)]
caught = [next(r for r in ckv if r - f >= 7.0) for f in frefs]
low, high = blockfit.setup_bounds(frefs, ckv, caught)
assert low < 7.0 <= high and high - low < 3.2, (low, high)
# FREF caught up to 12 ps late: the setup is negative
caught = [next(r for r in ckv if r - f >= -12.0) for f in frefs]
low, high = blockfit.setup_bounds(frefs, ckv, caught)
assert low < -12.0 <= high and high - low < 3.2, (low, high)
# a catch that no setup explains
caught[5] = ckv[ckv.index(caught[5]) + 1]
assert raises(blockfit.setup_bounds, frefs, ckv, caught)

# TABLE FILES
good = (CASES / "table_good.txt").read_text()
with tempfile.TemporaryDirectory() as folder:
    path = Path(folder) / "table.txt"
    values = blockfit.read_table(CASES / "table_good.txt")
    text = blockfit.format_table("tt", values)
    assert text.startswith("# Generated by make tables (benches/model.py) from the block benches at tt")
    path.write_text(text)
    again = blockfit.read_table(path)
    assert again["coarse_ps"] == values["coarse_ps"] and again["tap0_ps"] == 17.0
    for broken in (good.replace("fine_ps", "# fine_ps"), good.replace("tap_ps 8.5", "tap_ps eight"),
                   good.replace("25.0 50.0 100.0 200.0", "25.0"), good.replace("law 0.02", "law nan")):
        path.write_text(broken)
        assert raises(blockfit.read_table, path)
assert raises(blockfit.read_table, CASES / "no_such_table.txt")

print("test_model_fit: all checks passed")
