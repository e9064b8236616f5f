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
    errors = phase.phase_errors(fref, ckv, FCW)
    settled = sum(decaying(k) for k in range(25, 33)) / 8
    for k, value in enumerate(errors):
        assert abs(value - (decaying(k) - settled)) < 2e-3, (k, value)
    figures = phase.lock_figures(errors)
    assert abs(figures["start_phase_error_ui"] - (0.3 - settled)) < 2e-3
    assert figures["transistor_phase_error_ui"] < 0.01


def test_sign_dco_lags():
    # a DCO that runs slow falls behind, so R_r - R_v grows positive
    fref, ckv = edge_train(lambda k: 0.02 * k)
    errors = phase.phase_errors(fref, ckv, FCW)
    assert errors[-1] > errors[0] + 0.6


def test_factor_of_two():
    # 0.3 UI start must read 0.3, not 0.15 or 0.6
    fref, ckv = edge_train(lambda k: 0.3 if k == 0 else 0.0)
    start = phase.lock_figures(phase.phase_errors(fref, ckv, FCW))["start_phase_error_ui"]
    assert abs(start - 0.3) < 2e-3, start


def test_worst_in_both_orders():
    # the largest magnitude is found whether the worst sample is early or late in the window
    for worst_at in (25, 32):
        fref, ckv = edge_train(lambda k: 0.1 if k == worst_at else 0.0)
        errors = phase.phase_errors(fref, ckv, FCW)
        worst = phase.lock_figures(errors)["transistor_phase_error_ui"]
        assert abs(worst - (0.1 - 0.1 / 8)) < 2e-3, (worst_at, worst)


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
    expect_error(lambda: phase.phase_errors([], ckv, FCW))
    expect_error(lambda: phase.phase_errors(fref, [], FCW))
    expect_error(lambda: phase.phase_errors(fref[:5], ckv, FCW))
    expect_error(lambda: phase.phase_errors(fref, ckv, 0))
    expect_error(lambda: phase.phase_errors(fref, ckv, float("nan")))
    expect_error(lambda: phase.phase_errors(fref, ckv, FCW / 2))
    expect_error(lambda: phase.phase_errors(fref, ckv[::2], FCW))
    expect_error(lambda: phase.phase_errors(fref, list(reversed(ckv)), FCW))
    expect_error(lambda: phase.phase_errors(fref + [float("nan")], ckv, FCW))
    expect_error(lambda: phase.phase_errors([t + 1e-6 for t in fref], ckv, FCW))
    expect_error(lambda: phase.rising_edges([0.0], [0.0], 0.35))
    expect_error(lambda: phase.rising_edges([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.35))
    expect_error(lambda: phase.rising_edges([0.0, 1.0], [0.0, float("nan")], 0.35))


if __name__ == "__main__":
    tests = [v for k, v in sorted(globals().items()) if k.startswith("test_")]
    failed = 0
    for test in tests:
        try:
            test()
            print(f"pass {test.__name__}")
        except Exception as error:  # report every case, then fail
            failed += 1
            print(f"FAIL {test.__name__}: {error!r}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
