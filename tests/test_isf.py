#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import isf  # noqa: E402
from testrun import run_tests  # noqa: E402

CASES = ROOT / "tests" / "cases" / "jitter"
PERIOD = 166.7e-12
Q_MAX = 300e-15
# Node rising crossings as a fraction of a cycle, n2 a third of a cycle ahead of
# n1, placed so that no kick meets an edge
RISE = {"n1": 0.02, "n2": 0.02 + 2 / 3, "n3": 0.02 + 1 / 3}


def raises(function, *args, **kwargs):
    try:
        function(*args, **kwargs)
    except isf.IsfError:
        return True
    return False


def known_gamma(x):
    """Gamma / q_max of the synthetic ring."""
    return (math.sin(x) + 0.3) / Q_MAX


# SYNTHETIC EDGE TRAINS

def synthetic_runs(sign=1.0, scale=1.0, first=1.0e-9, cycles=70):
    """Reference and kicked edge trains of a ring whose kicks move every later edge by
    -Gamma(x) dq T / (2 pi) (an advance where Gamma is positive). Both runs share a slow
    drift, and the first 0.9 cycles after a kick carry a 40 fs disturbance."""
    kicks = isf.kick_schedule(PERIOD)
    for kick in kicks:
        kick["time"] = first + kick["offset"]
    start = first - 3 * PERIOD

    def base(offset, n):
        return start + (n + offset) * PERIOD + 2e-17 * n * n

    trains_reference, trains_kicked = {}, {}
    for node, rise in RISE.items():
        for direction, shift in (("rise", 0.0), ("fall", 0.5)):
            times = [base((rise + shift) % 1.0, n) for n in range(cycles)]
            trains_reference[(f"xdco.{node}", direction)] = times
    # CKV falls 0.02 cycles before the kicks at phase 0.75
    for direction, shift in (("rise", 0.1), ("fall", 0.73)):
        trains_reference[("ckv", direction)] = [base(shift, n) for n in range(cycles)]

    rises = {node: trains_reference[(f"xdco.{node}", "rise")] for node in RISE}
    delays = []
    for kick in kicks:
        last = max(t for t in rises[kick["node"]] if t < kick["time"])
        x = 2 * math.pi * ((kick["time"] - last) / PERIOD % 1.0)
        delays.append(-sign * scale * known_gamma(x) * kick["charge"] * PERIOD / (2 * math.pi))
    for name, times in trains_reference.items():
        moved = []
        for t in times:
            # an edge that crosses during the pulse, just before its centre, is moved already
            shift = sum(d for k, d in zip(kicks, delays) if t > k["time"] - 0.03 * PERIOD)
            if any(k["time"] < t < k["time"] + 0.9 * PERIOD for k in kicks):
                shift += 40e-15
            moved.append(t + shift)
        trains_kicked[name] = moved
    stop = kicks[-1]["time"] + 1.75 * PERIOD
    return kicks, trains_reference, trains_kicked, rises, stop


def measured_points(sign=1.0, scale=1.0):
    kicks, reference, kicked, rises, stop = synthetic_runs(sign, scale)
    delays = isf.edge_delays(kicked, reference, PERIOD)
    steps, spread = isf.phase_steps(delays, [k["time"] for k in kicks], PERIOD, stop)
    return kicks, isf.isf_points(kicks, steps, rises, PERIOD), spread


# ISF FROM EDGE TRAINS

def test_known_gamma_recovered():
    kicks, points, spread = measured_points()
    assert len(points) == isf.PHASES + len(isf.LINEARITY_KICKS)
    for kick, (node, x, g) in zip(kicks, points):
        assert node == kick["node"]
        assert abs(g - known_gamma(x)) < 0.002 * max(abs(known_gamma(x)), 1 / Q_MAX), (x, g * Q_MAX)
    assert spread < 1e-15, spread
    assert abs(isf.linearity(kicks, points) - 1) < 0.002


def test_gamma_sign_and_scale():
    _, points, _ = measured_points(sign=-1.0)
    strong = [(x, g) for _, x, g in points if abs(known_gamma(x)) > 0.5 / Q_MAX]
    assert len(strong) > 10
    assert all(abs(g / known_gamma(x) + 1) < 0.01 for x, g in strong)      # a swapped sign reads as -Gamma
    _, points, _ = measured_points(scale=2.0)
    strong = [(x, g) for _, x, g in points if abs(known_gamma(x)) > 0.5 / Q_MAX]
    assert all(abs(g / known_gamma(x) - 2) < 0.02 for x, g in strong)


def test_nodes_spread_over_the_cycle():
    kicks, points, _ = measured_points()
    phases = sorted(x for kick, (_, x, _) in zip(kicks, points) if "repeats" not in kick)
    gaps = [b - a for a, b in zip(phases, phases[1:])] + [phases[0] + 2 * math.pi - phases[-1]]
    assert all(abs(gap / (2 * math.pi / 24) - 1) < 0.05 for gap in gaps), gaps


def test_edge_fit_refuses_bad_runs():
    kicks, reference, kicked, rises, stop = synthetic_runs()
    times = [k["time"] for k in kicks]
    delays = isf.edge_delays(kicked, reference, PERIOD)
    assert raises(isf.phase_steps, delays, times, PERIOD, times[-1] + 0.5 * PERIOD)
    assert raises(isf.phase_steps, delays, list(reversed(times)), PERIOD, stop)
    early = [(t, d + 20e-12 if t < times[0] else d) for t, d in delays]
    assert raises(isf.phase_steps, early, times, PERIOD, stop)
    bare = [(t, d) for t, d in delays if not times[3] + PERIOD < t < times[4]]
    assert raises(isf.phase_steps, bare, times, PERIOD, stop)
    shifted = dict(kicked)
    shifted[("ckv", "rise")] = [t + PERIOD / 2 for t in kicked[("ckv", "rise")]]
    assert raises(isf.edge_delays, shifted, reference, PERIOD)
    assert raises(isf.edge_delays, kicked, {k: v for k, v in reference.items() if k[0] != "ckv"}, PERIOD)


def test_linearity_takes_the_strongest_repeat_in_either_order():
    kicks = [dict(node="n1"), dict(node="n1", repeats=0), dict(node="n1"), dict(node="n1", repeats=2)]
    points = [("n1", 0.0, 1.0), ("n1", 0.0, 1.5), ("n1", 1.0, 3.0), ("n1", 1.0, 3.3)]
    assert abs(isf.linearity(kicks, points) - 1.1) < 1e-9
    points = [("n1", 0.0, 3.0), ("n1", 0.0, 3.3), ("n1", 1.0, 1.0), ("n1", 1.0, 1.5)]
    assert abs(isf.linearity(kicks, points) - 1.1) < 1e-9
    assert raises(isf.linearity, kicks[::2], points[::2])


# CYCLE AVERAGES

def test_periodic_interpolation_and_moments():
    samples = [(0.5, 1.0), (3.0, 3.5), (6.0, 1.0 + 5.5 * 0.2 / (2 * math.pi - 5.5))]
    assert abs(isf.periodic_interpolate(samples, 1.75) - 2.25) < 1e-12
    assert abs(isf.periodic_interpolate(samples, 2 * math.pi + 1.75) - 2.25) < 1e-12
    assert raises(isf.periodic_interpolate, samples[:1], 1.0)
    grid = [(2 * math.pi * i / 24, math.sin(2 * math.pi * i / 24) + 0.3) for i in range(24)]
    rms, mean = isf.moments(grid)
    assert abs(rms - math.sqrt(0.5 + 0.09)) < 0.01 and abs(mean - 0.3) < 0.005, (rms, mean)


def test_asymmetry():
    same = [(node, 2 * math.pi * (i + k / 3) / 8, math.sin(2 * math.pi * (i + k / 3) / 8))
            for i in range(8) for k, node in enumerate(isf.RING_NODES)]
    assert isf.asymmetry(same) < 0.05
    skewed = [(n, x, g * (1.5 if n == "n2" else 1.0)) for n, x, g in same]
    assert isf.asymmetry(skewed) > 0.2


def test_cycle_averages_known_answer():
    gamma = [(2 * math.pi * i / 48, known_gamma(2 * math.pi * i / 48)) for i in range(48)]
    start = 2e-9
    rises = {"n1": [start - PERIOD, start]}
    times = [start + i * PERIOD / 16 for i in range(16)]
    white = [4e-22 * (1 + math.cos(2 * math.pi * i / 16)) / 2 for i in range(16)]
    flicker = [1e-20] * 16
    result = isf.cycle_averages({"n1": gamma}, rises, {"a": (white, flicker)}, times, PERIOD, {"a": "n1"})
    # mean of (sin x + 0.3)^2 (1 + cos x) / 2 is 0.295, and Gamma_dc is 0.3
    assert abs(result["a"][0] * Q_MAX ** 2 / (0.295 * 4e-22) - 1) < 0.02, result
    assert abs(result["a"][1] * Q_MAX ** 2 / (0.09 * 1e-20) - 1) < 0.02, result
    # the node's own rise sets the ISF phase: half a cycle later, sin x changes sign
    later = {"n1": [start - PERIOD / 2]}
    shifted = isf.cycle_averages({"n1": gamma}, later, {"a": (white, flicker)}, times, PERIOD, {"a": "n1"})
    assert abs(shifted["a"][0] * Q_MAX ** 2 / (0.295 * 4e-22) - 1) < 0.02
    uniform = isf.cycle_averages({"n1": gamma}, rises, {"a": ([4e-22] * 16, flicker)}, times, PERIOD, {"a": "n1"})
    assert abs(uniform["a"][0] * Q_MAX ** 2 / (0.59 * 4e-22) - 1) < 0.02, uniform


def test_phase_noise_sum():
    # S_phi = (W + F f_ref / f) / (2 pi f)^2
    contributions = {"a": (1e4, 2e4), "b": (3e4, 0.0)}
    exponents = {"a": 1.0, "b": 1.0}
    at_1mhz = isf.dco_phase_noise(contributions, exponents, 1e6)
    assert abs(at_1mhz / (6e4 / (2 * math.pi * 1e6) ** 2) - 1) < 1e-12
    at_10mhz = isf.dco_phase_noise(contributions, exponents, 10e6)
    assert abs(at_10mhz / (4.2e4 / (2 * math.pi * 1e7) ** 2) - 1) < 1e-12


# DEVICE NOISE

def test_noise_file_and_split():
    spectra = isf.read_noise(CASES / "noise_one_copy.dat", ["a_00"])
    white, flicker, exponent = isf.split_noise(*spectra["a_00"])
    assert abs(white / 4e-22 - 1) < 1e-6 and abs(flicker / 1e-20 - 1) < 1e-6, (white, flicker)
    assert abs(exponent - 1) < 1e-6
    for name in ("noise_missing_row.dat", "noise_wrong_frequency.dat", "noise_garbled.dat", "noise_absent.dat"):
        assert raises(isf.read_noise, CASES / name, ["a_00"]), name
    assert raises(isf.read_noise, CASES / "noise_one_copy.dat", ["a_00", "b_00"])
    assert raises(isf.split_noise, [1e-22] * 4, [2e-22] * 4)


def test_series_share():
    conductances = {"@nn1n_03[gm]": 2e-3, "@nn1n_03[gds]": 0.5e-3, "@nn1n_03[gmbs]": 0.5e-3,
                    "@nnfoot_03[gds]": 1e-3}
    assert abs(isf.series_share(conductances, "n1n", "nfoot", 3) - 0.75) < 1e-12
    conductances["@nnfoot_03[gds]"] = 0.0
    assert raises(isf.series_share, conductances, "n1n", "nfoot", 3)


def test_ring_devices_from_netlist():
    text = (ROOT / "spice" / "dco.sp").read_text()
    devices = isf.ring_devices(text)
    assert sorted(devices) == sorted(isf.RING_DEVICES)
    assert devices["N2n"]["drain"] == "n2" and devices["N2n"]["gate"] == "n1"
    assert devices["Nfoot"]["drain"] == "nfoot"
    assert raises(isf.ring_devices, text.replace(".subckt dco", ".subckt other"))
    assert raises(isf.ring_devices, text.replace("N3n n3", "N3x n3"))


if __name__ == "__main__":
    run_tests(globals())
