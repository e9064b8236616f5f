#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import blockfit  # noqa: E402
import jitter  # noqa: E402
import modelmeas  # noqa: E402
from testrun import run_tests  # noqa: E402

CASES = ROOT / "tests" / "cases" / "jitter"
TONES_MHZ = [0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 7.0, 10.0, 30.0]


def raises(function, *args, **kwargs):
    try:
        function(*args, **kwargs)
    except jitter.JitterError:
        return True
    return False


def close(value, expected, tolerance=0.01):
    return abs(value / expected - 1) < tolerance


def simpson(function, low, high, count=20000):
    """Independent log-spaced Simpson integral for the checks below."""
    a, b = math.log(low), math.log(high)
    step = (b - a) / count
    total = 0.0
    for i in range(count + 1):
        x = a + i * step
        weight = 1 if i in (0, count) else (4 if i % 2 else 2)
        total += weight * function(math.exp(x)) * math.exp(x)
    return total * step / 3


# BAND AND INTEGRAL

def test_flat_level_gives_known_jitter():
    # a flat S_phi of 2e-12 rad^2/Hz (-120 dBc/Hz) over 10 kHz to 100 MHz is 0.3751 ps at 6 GHz
    grid = jitter.frequency_grid()
    rj = jitter.rms_jitter(grid, [2e-12] * len(grid))
    expected = math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * math.pi * 6e9)
    assert close(rj, expected, 1e-6), (rj, expected)
    assert close(rj * 1e12, 0.37510, 1e-4), rj
    doubled = jitter.rms_jitter(grid, [4e-12] * len(grid))
    assert close(doubled / rj, math.sqrt(2), 1e-6)


def test_band_edges():
    grid = jitter.frequency_grid()
    assert grid[0] == 10e3 and close(grid[-1], 100e6, 1e-12), (grid[0], grid[-1])
    assert raises(jitter.frequency_grid, 100e6, 10e3)
    assert raises(jitter.integrate, list(reversed(grid)), [1.0] * len(grid))
    # a band that starts at 100 kHz instead of 10 kHz loses the close-in 1/f^2 part
    close_in = [1e-6 / f ** 2 for f in grid]
    narrow = jitter.frequency_grid(100e3, 100e6)
    full = jitter.integrate(grid, close_in)
    assert close(full, 1e-6 * (1 / 10e3 - 1 / 100e6), 1e-3), full
    assert jitter.integrate(narrow, [1e-6 / f ** 2 for f in narrow]) < 0.2 * full


def test_integral_refuses_bad_input():
    grid = jitter.frequency_grid()
    assert raises(jitter.integrate, grid, [1.0] * (len(grid) - 1))
    assert raises(jitter.integrate, grid[:1], [1.0])
    assert raises(jitter.integrate, grid, [1.0] * (len(grid) - 1) + [-1.0])
    assert raises(jitter.integrate, grid, [1.0] * (len(grid) - 1) + [float("nan")])


# SOURCES

def test_tdc_quantisation():
    # white over 0 to f_ref / 2, its integral is the quantisation variance (2 pi f0 tap)^2 / 12
    tap = 8e-12
    level = jitter.tdc_phase_noise(tap)
    variance = (2 * math.pi * 6e9 * tap) ** 2 / 12
    assert close(level * 125e6, variance, 1e-9), (level, variance)
    assert close(jitter.tdc_phase_noise(2 * tap) / level, 4, 1e-9)
    assert raises(jitter.tdc_phase_noise, 0.0)


def test_fine_quantisation():
    # (1/6) (lsb / f)^2 / f_ref: 100 kHz steps seen at 1 MHz are 6.67e-12 rad^2/Hz
    value = jitter.fine_phase_noise(1e6, 100e3)
    assert close(value, 0.01 / 6 / 250e6 * (math.sin(math.pi / 250) / (math.pi / 250)) ** 2, 1e-9), value
    assert close(value, 6.6667e-12, 1e-3), value
    assert close(jitter.fine_phase_noise(2e6, 100e3) / value, 0.25, 1e-3)
    assert jitter.fine_phase_noise(250e6, 100e3) < 1e-30       # held for a whole reference cycle
    assert raises(jitter.fine_phase_noise, 1e6, -1.0)


def test_fine_lsb_from_table():
    table = blockfit.read_table(ROOT / "tests" / "cases" / "model" / "table_good.txt")
    codes = (20, 64, 64)
    lsb = jitter.fine_lsb(table, codes)
    period = blockfit.code_period(table, *codes) * 1e-12
    # near mid-code the fine bank moves the period by the sum of its weights over 127 codes
    estimate = sum(table["fine_ps"]) * 1e-12 / 127 / period ** 2
    assert close(lsb, estimate, 0.05), (lsb, estimate)
    doubled = dict(table, fine_ps=[2 * w for w in table["fine_ps"]])
    assert close(jitter.fine_lsb(doubled, codes) / lsb, 2, 0.02)


# LOOP

def test_loop_fit_recovers_gain():
    for gain in (0.8, 1.2):
        response = [(f, modelmeas.small_gear_response(f, gain)) for f in TONES_MHZ]
        fitted, worst = jitter.fit_loop(response)
        assert abs(fitted - gain) < 0.002, (fitted, gain)
        assert worst < 0.01, worst


def test_loop_fit_refuses_wrong_response():
    good = [(f, modelmeas.small_gear_response(f, 1.0)) for f in TONES_MHZ]
    assert raises(jitter.fit_loop, [(f, h.conjugate()) for f, h in good])     # phase of the wrong sign
    assert raises(jitter.fit_loop, [(f, -h) for f, h in good])                # swapped sign
    assert raises(jitter.fit_loop, good[:3])
    assert raises(jitter.fit_loop, good[:-1] + [(30.0, complex(float("nan"), 0))])


def test_loop_fit_reports_worst_point_in_either_order():
    good = [(f, modelmeas.small_gear_response(f, 1.0)) for f in TONES_MHZ]
    moved = list(good)
    moved[0] = (moved[0][0], moved[0][1] + 0.1)
    _, first = jitter.fit_loop(moved)
    moved = list(good)
    moved[-1] = (moved[-1][0], moved[-1][1] + 0.1)
    _, last = jitter.fit_loop(moved)
    assert 0.08 < first < 0.12 and 0.08 < last < 0.12, (first, last)


def test_response_needs_fcw_24_with_phase():
    cases = [dict(fcw=20.5, response=[(1.0, 1 + 0j)]), dict(fcw=24.0, response=[(1.0, 0.9 + 0.1j)])]
    assert jitter.response_at(cases) == [(1.0, 0.9 + 0.1j)]
    assert raises(jitter.response_at, cases[:1])
    assert raises(jitter.response_at, [dict(fcw=24.0, response=[(1.0, 0.9)])])


# BUDGET

def test_budget_shapes_each_source():
    gain = 1.0
    grid = jitter.frequency_grid()

    def h(f):
        return modelmeas.small_gear_response(f / 1e6, gain)

    # DCO noise falling as 1 / f^2 (-83 dBc/Hz at 1 MHz), and each part's own integral
    def free(f):
        return 1e4 / f ** 2

    rows, parts = jitter.budget(free, gain, 8.0, 50e3)
    dco = simpson(lambda f: free(f) * abs(1 - h(f)) ** 2, 10e3, 100e6)
    tdc = jitter.tdc_phase_noise(8e-12) * simpson(lambda f: abs(h(f)) ** 2, 10e3, 100e6)
    fine = simpson(lambda f: jitter.fine_phase_noise(f, 50e3) * abs(1 - h(f)) ** 2, 10e3, 100e6)
    scale = 2 * math.pi * 6e9
    assert close(parts["dco"], math.sqrt(dco) / scale, 0.01), (parts["dco"], math.sqrt(dco) / scale)
    assert close(parts["tdc"], math.sqrt(tdc) / scale, 0.01), (parts["tdc"], math.sqrt(tdc) / scale)
    assert close(parts["fine"], math.sqrt(fine) / scale, 0.01), (parts["fine"], math.sqrt(fine) / scale)
    assert close(parts["total"], math.sqrt(dco + tdc + fine) / scale, 0.01)

    # the TDC sees the low-pass and the DCO the high-pass, not the other way round
    swapped = jitter.tdc_phase_noise(8e-12) * simpson(lambda f: abs(1 - h(f)) ** 2, 10e3, 100e6)
    assert math.sqrt(swapped) / scale > 3 * parts["tdc"]
    assert parts["dco"] < 0.5 * jitter.rms_jitter(grid, [free(f) for f in grid])
    assert len(rows) == len(grid) and rows[0]["frequency"] == 10e3


# CSV

def test_csv_round_trip_and_flat_case():
    rows = jitter.read_csv(CASES / "phase_noise_flat.csv")
    frequencies = [r["frequency_hz"] for r in rows]
    psd = [2 * 10 ** (r["total_dbc"] / 10) for r in rows]
    assert close(jitter.rms_jitter(frequencies, psd) * 1e12, 0.37510, 1e-3)
    out = Path("/tmp") / "test_jitter_round_trip.csv"
    made = [dict(frequency=f, free=2e-10, dco=2e-12, tdc=2e-13, fine=2e-14, total=2.22e-12) for f in frequencies]
    jitter.write_csv(out, made)
    again = jitter.read_csv(out)
    assert abs(again[3]["dco_dbc"] + 120) < 1e-3 and abs(again[3]["dco_free_dbc"] + 100) < 1e-3, again[3]
    out.unlink()


def test_csv_refuses_bad_files():
    for name in ("phase_noise_garbled.csv", "phase_noise_short_row.csv", "phase_noise_no_header.csv",
                 "phase_noise_one_row.csv", "phase_noise_missing.csv"):
        assert raises(jitter.read_csv, CASES / name), name


if __name__ == "__main__":
    run_tests(globals())
