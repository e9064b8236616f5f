import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import phase  # noqa: E402

F_REF = 250e6
FCW = 23 + 93 / 128


def edge_train(trajectory, fcw=FCW, cycles=32, t0=1.3e-9):
    """FREF rises every 4 ns; CKV rises placed so that R_r - R_v at FREF edge k is
    trajectory(k), in UI. Between FREF edges the CKV period is constant."""
    fref = [t0 + k / F_REF for k in range(cycles + 1)]
    # DCO phase at FREF edge k, in UI, counted from an arbitrary start of 0.37
    dco_phase_at = [0.37 + fcw * k - trajectory(k) for k in range(cycles + 1)]
    ckv = []
    slopes = []
    for k in range(cycles):
        p0, p1 = dco_phase_at[k], dco_phase_at[k + 1]
        slope = (fref[k + 1] - fref[k]) / (p1 - p0)
        slopes.append(slope)
        n = math.ceil(p0) if k == 0 else math.ceil(p0 - 1e-12)
        while n < p1:
            if not ckv or fref[k] + (n - p0) * slope > ckv[-1] + 1e-15:
                ckv.append(fref[k] + (n - p0) * slope)
            n += 1
    # one edge either side, at the end cycles' own periods
    ckv.insert(0, ckv[0] - slopes[0])
    ckv.append(ckv[-1] + slopes[-1])
    return fref, ckv


def decaying(k):
    return 0.3 * 0.85 ** k


def test_known_decay():
    fref, ckv = edge_train(decaying)
    errors = phase.phase_errors(fref, ckv, FCW, 0.3)
    for k, value in enumerate(errors):
        assert abs(value - decaying(k)) < 2e-3, (k, value)
    figures = phase.lock_figures(errors, FCW)
    settled = sum(decaying(k) for k in range(25, 33)) / 8
    assert abs(figures["start_phase_error_ui"] - (0.3 - settled)) < 2e-3
    assert abs(figures["transistor_phase_error_ui"] - decaying(25)) < 2e-3


def test_sign_dco_lags():
    # a DCO that runs slow falls behind, so R_r - R_v grows positive
    fref, ckv = edge_train(lambda k: 0.02 * k)
    errors = phase.phase_errors(fref, ckv, FCW, 0.0)
    assert errors[-1] > errors[0] + 0.6
    figures = phase.lock_figures(errors, FCW)
    # 0.02 UI a cycle slow is -0.02 / FCW of the frequency
    assert abs(figures["settled_frequency_error_ppm"] + 0.02 / FCW * 1e6) < 20


def test_free_running_dco():
    # An open loop with a steady error ramps away from the start phase. At 1 and 8.5 MHz the
    # phase row fails. At 2.6 MHz the ramp happens to cross zero in the last cycles, so the
    # phase alone would pass, and the settled frequency error is what shows it.
    for offset_hz in (1e6, 8.5e6, -2.6e6):
        error_ui = offset_hz / F_REF
        fref, ckv = edge_train(lambda k: 0.3 - error_ui * k)
        figures = phase.lock_figures(phase.phase_errors(fref, ckv, FCW, 0.3), FCW)
        assert figures["transistor_phase_error_ui"] > 0.125, offset_hz
    fref, ckv = edge_train(lambda k: 0.3 - 2.6e6 / F_REF * k)
    figures = phase.lock_figures(phase.phase_errors(fref, ckv, FCW, 0.3), FCW)
    assert figures["transistor_phase_error_ui"] < 0.125
    assert abs(figures["settled_frequency_error_ppm"] - 2.6e6 / (FCW * F_REF) * 1e6) < 20


def test_loop_that_never_corrects_fails():
    fref, ckv = edge_train(lambda k: 0.3)
    figures = phase.lock_figures(phase.phase_errors(fref, ckv, FCW, 0.3), FCW)
    assert abs(figures["transistor_phase_error_ui"] - 0.3) < 2e-3
    assert abs(figures["start_phase_error_ui"]) < 2e-3


def test_factor_of_two():
    # a 0.3 UI start pulled to zero reads 0.3 moved, not 0.15 or 0.6
    fref, ckv = edge_train(lambda k: 0.3 if k == 0 else 0.0)
    start = phase.lock_figures(phase.phase_errors(fref, ckv, FCW, 0.3), FCW)["start_phase_error_ui"]
    assert abs(start - 0.3) < 2e-3, start


def test_worst_in_both_orders():
    # the largest magnitude is found whether the worst sample is early or late in the window
    for worst_at in (25, 32):
        fref, ckv = edge_train(lambda k: 0.1 if k == worst_at else 0.0)
        errors = phase.phase_errors(fref, ckv, FCW, 0.0)
        worst = phase.lock_figures(errors, FCW)["transistor_phase_error_ui"]
        assert abs(worst - 0.1) < 5e-3, (worst_at, worst)
    fref, ckv = edge_train(lambda k: -0.1 if k == 26 else (0.05 if k == 30 else 0.0))
    worst = phase.lock_figures(phase.phase_errors(fref, ckv, FCW, 0.0), FCW)
    assert abs(worst["transistor_phase_error_ui"] - 0.1) < 5e-3


def test_rising_edges_not_falling():
    # 25 % duty square wave: rises at 0, 1, 2 ns; falls at 0.25, 1.25 ns
    times, values = [], []
    for n in range(3):
        for t, v in ((0.0, 0.0), (0.01, 0.7), (0.25, 0.7), (0.26, 0.0), (0.99, 0.0)):
            times.append((n + t) * 1e-9)
            values.append(v)
    edges = phase.rising_edges(times, values, 0.35)
    assert len(edges) == 3
    for n, edge in enumerate(edges):
        assert abs(edge - (n + 0.005) * 1e-9) < 1e-13, edges


def expect_error(call):
    try:
        call()
    except phase.PhaseError:
        return
    raise AssertionError("bad input was accepted")


def test_bad_inputs():
    fref, ckv = edge_train(decaying)
    expect_error(lambda: phase.phase_errors([], ckv, FCW, 0.3))
    expect_error(lambda: phase.phase_errors(fref, [], FCW, 0.3))
    expect_error(lambda: phase.phase_errors(fref, ckv, 0, 0.3))
    expect_error(lambda: phase.phase_errors(fref, ckv, float("nan"), 0.3))
    expect_error(lambda: phase.phase_errors(fref, ckv, FCW, float("nan")))
    expect_error(lambda: phase.phase_errors(fref, ckv, FCW / 2, 0.3))
    expect_error(lambda: phase.phase_errors(fref, ckv[::2], FCW, 0.3))
    expect_error(lambda: phase.phase_errors(fref, list(reversed(ckv)), FCW, 0.3))
    expect_error(lambda: phase.phase_errors(fref + [float("nan")], ckv, FCW, 0.3))
    expect_error(lambda: phase.phase_errors([t + 1e-6 for t in fref], ckv, FCW, 0.3))
    expect_error(lambda: phase.lock_figures(phase.phase_errors(fref[:5], ckv, FCW, 0.3), FCW))
    expect_error(lambda: phase.lock_figures([0.1] * 20, 0))
    expect_error(lambda: phase.rising_edges([0.0], [0.0], 0.35))
    expect_error(lambda: phase.rising_edges([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.35))
    expect_error(lambda: phase.rising_edges([0.0, 1.0], [0.0, float("nan")], 0.35))


if __name__ == "__main__":
    from testrun import run_tests
    run_tests(globals())
