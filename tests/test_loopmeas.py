import math
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import loopmeas  # noqa: E402
from loopmeas import LoopMeasureError  # noqa: E402

CASE = HERE / "cases" / "loop" / "logic_trace_vcd.txt"
NAMES = ["dhigh", "dmid", "dlow"]


def must_fail(call, *args, **kwargs):
    try:
        call(*args, **kwargs)
    except LoopMeasureError:
        return
    raise AssertionError(f"{call.__name__} accepted bad input")


def scratch(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".vcd", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


# TRACE READING

def test_trace_values():
    trace = loopmeas.read_vcd(CASE, NAMES)
    word = loopmeas.word_history([trace[n] for n in NAMES])
    expected = [(0.0, 0), (1e-12, 6), (2e-9, 5), (3.5e-9, None), (4e-9, 4)]
    assert len(word) == len(expected), word
    for (t, value), (t_expected, value_expected) in zip(word, expected):
        assert abs(t - t_expected) < 1e-18 and value == value_expected, word
    assert loopmeas.value_at(word, 2.5e-9) == 5
    assert loopmeas.value_at(word, 2e-9) == 5
    assert loopmeas.value_at(word, 1.9e-9) == 6
    assert loopmeas.value_at(word, 3.7e-9) is None


def test_trace_bit_order_and_sign():
    trace = loopmeas.read_vcd(CASE, NAMES + ["dsign"])
    reversed_word = loopmeas.word_history([trace[n] for n in reversed(NAMES)])
    assert loopmeas.value_at(reversed_word, 1e-9) == 3
    signed = loopmeas.word_history([trace[n] for n in NAMES], signed=True)
    assert loopmeas.value_at(signed, 1e-9) == -2
    assert loopmeas.value_at(signed, 4.5e-9) == -4
    flag = loopmeas.word_history([trace["dsign"]], signed=False)
    assert loopmeas.value_at(flag, 1.99e-9) == 0 and loopmeas.value_at(flag, 2e-9) == 1


def test_time_average():
    trace = loopmeas.read_vcd(CASE, NAMES)
    word = loopmeas.word_history([trace[n] for n in NAMES])
    # 6 for 1 ns and 5 for 1 ns
    assert abs(loopmeas.time_average(word, 1e-9, 3e-9) - 5.5) < 1e-9
    assert abs(loopmeas.time_average(word, 2e-9, 3e-9) - 5.0) < 1e-9
    must_fail(loopmeas.time_average, word, 3e-9, 3.8e-9)
    must_fail(loopmeas.time_average, word, 3e-9, 3e-9)


def test_timescale():
    text = CASE.read_text().replace("1 fs", "1 ps")
    trace = loopmeas.read_vcd(scratch(text), NAMES)
    word = loopmeas.word_history([trace[n] for n in NAMES])
    assert loopmeas.value_at(word, 1.1e-9) == 6 and loopmeas.value_at(word, 0.9e-9) == 0


def test_bad_traces():
    text = CASE.read_text()
    must_fail(loopmeas.read_vcd, HERE / "cases" / "loop" / "absent.vcd", NAMES)
    must_fail(loopmeas.read_vcd, CASE, NAMES + ["dnone"])
    must_fail(loopmeas.read_vcd, scratch(text.replace("$timescale 1 fs $end", "")), NAMES)
    must_fail(loopmeas.read_vcd, scratch(text.replace("#4000000", "#4000q00")), NAMES)
    must_fail(loopmeas.read_vcd, scratch(text.replace("#4000000", "#1000")), NAMES)
    must_fail(loopmeas.read_vcd, scratch(text.replace("1!\n0#", "7!\n0#")), NAMES)
    must_fail(loopmeas.read_vcd, scratch(text.split("$enddefinitions")[0]), NAMES)
    must_fail(loopmeas.value_at, [(1e-9, 3)], 0.5e-9)


# CAUGHT EDGE AND COUNT

def clock(period, count, offset=0.0):
    rises = [offset + k * period for k in range(count)]
    falls = [r + period / 2 for r in rises]
    return rises, falls


def test_caught_edges():
    rises, falls = clock(100.0, 40)
    # CKR 60 after the fall that follows the caught rise
    for caught in ([3, 17, 28], [5, 6, 30]):
        ckr = [rises[i] + 50.0 + 60.0 for i in caught]
        assert loopmeas.caught_edges(rises, falls, ckr) == caught
    # with CKR 10 after the fall the answer is the same, and a swapped edge (falls for
    # rises) moves it
    ckr = [rises[i] + 60.0 for i in (3, 17, 28)]
    assert loopmeas.caught_edges(rises, falls, ckr) == [3, 17, 28]
    assert loopmeas.caught_edges(falls, rises, ckr) != [3, 17, 28]
    must_fail(loopmeas.caught_edges, rises, falls, [10.0])
    must_fail(loopmeas.caught_edges, list(reversed(rises)), falls, ckr)


def test_boundary_errors():
    rises, _ = clock(100.0, 40)
    fref = [1030.0, 1510.0, 2090.0, 2504.0]
    # with the TDC 20 late, FREF at 2090 sees CKV at 2070: its edge is the rise at 2100
    right = [11, 15, 21, 25]
    assert loopmeas.boundary_errors(fref, rises, right, 20.0, 5.0) == 0
    wrong_late = [11, 15, 22, 25]
    assert loopmeas.boundary_errors(fref, rises, wrong_late, 20.0, 5.0) == 1
    # FREF at 2504 sees 2484, 16 before the rise at 2500: judged only with a tight tolerance
    other_side = [11, 15, 21, 26]
    assert loopmeas.boundary_errors(fref, rises, other_side, 20.0, 20.0) == 0
    assert loopmeas.boundary_errors(fref, rises, other_side, 20.0, 5.0) == 1
    # an offset with the wrong sign moves the boundary the other way
    assert loopmeas.boundary_errors(fref, rises, right, -20.0, 5.0) >= 1
    must_fail(loopmeas.boundary_errors, fref, rises, right[:-1], 20.0, 5.0)
    must_fail(loopmeas.boundary_errors, fref, rises, right, 20.0, -1.0)
    must_fail(loopmeas.boundary_errors, [5000.0], rises, [1], 20.0, 5.0)


def test_count_errors():
    caught = [30, 53, 77, 101, 124, 148, 172, 195, 219, 243, 266, 290]
    good = [(n + 93) % 256 for n in caught]
    assert loopmeas.count_errors(caught, good) == 0
    one = list(good)
    one[7] = (one[7] + 1) % 256
    assert loopmeas.count_errors(caught, one) == 1
    eight = list(good)
    eight[2] = (eight[2] - 8) % 256
    eight[9] = (eight[9] + 8) % 256
    assert loopmeas.count_errors(caught, eight) == 2
    both_edges = [(2 * n + 93) % 256 for n in caught]
    assert loopmeas.count_errors(caught, both_edges) >= len(caught) - 1
    late = [(n + 94) % 256 for n in caught[:6]] + good[6:]
    assert loopmeas.count_errors(caught, late) == 6
    unread = list(good)
    unread[0] = None
    assert loopmeas.count_errors(caught, unread) == 1
    must_fail(loopmeas.count_errors, caught, good[:-1])
    must_fail(loopmeas.count_errors, caught, [None] * len(caught))


# SIGN

def p_loop(cycles=12, start=0.3, gain=0.35, latency=2, sign=-1.0):
    """A proportional loop with latency: correction[k] = sign * 40 * phase[k - latency]."""
    phases = [start] * (latency + 1)
    corrections = [0.0] * latency
    for k in range(latency, cycles):
        corrections.append(sign * 40 * phases[k - latency])
        phases.append(phases[k] + gain / 40 * corrections[k])
    return phases[:cycles], corrections[:cycles]


def test_sign_good_loop():
    phases, corrections = p_loop()
    assert loopmeas.sign_errors(phases, corrections) == 0


def test_sign_swapped():
    phases, corrections = p_loop(sign=1.0)
    assert loopmeas.sign_errors(phases, corrections) == len(phases) - 2
    flipped = [-c for c in p_loop()[1]]
    assert loopmeas.sign_errors(p_loop()[0], flipped) == len(phases) - 2


def test_sign_one_wrong_cycle():
    phases, corrections = p_loop()
    corrections[6] = -corrections[6]
    assert loopmeas.sign_errors(phases, corrections) == 1
    corrections[6] = 0.0
    assert loopmeas.sign_errors(phases, corrections) == 0


def test_sign_latency():
    # a loop ringing around zero, judged with a latency of 2 passes, and with 0 the
    # same data shows errors
    phases = [0.3, 0.2, -0.1, -0.2, 0.1, 0.2, -0.1, -0.2]
    corrections = [0, 0, -3, -2, 1, 2, -1, -2]
    assert loopmeas.sign_errors(phases, corrections, latency=2) == 0
    assert loopmeas.sign_errors(phases, corrections, latency=0) > 0


def test_sign_dead_band():
    phases = [0.3, 0.01, -0.01, 0.2, 0.2]
    corrections = [0, 0, -5, 1, -1]
    assert loopmeas.sign_errors(phases, corrections) == 2
    assert loopmeas.sign_errors(phases, corrections, dead_band=0.02) == 0
    must_fail(loopmeas.sign_errors, phases, corrections, dead_band=-1)


def test_sign_bad_inputs():
    phases, corrections = p_loop()
    must_fail(loopmeas.sign_errors, phases, corrections[:-1])
    must_fail(loopmeas.sign_errors, phases[:4], corrections[:4])
    must_fail(loopmeas.sign_errors, phases[:-1] + [float("nan")], corrections)
    must_fail(loopmeas.sign_errors, phases, corrections[:-1] + [None])
    must_fail(loopmeas.sign_errors, [], [])


# GAIN

def trajectory(gain, neutral, words, start=0.3):
    phases = [start]
    for w in words:
        phases.append(phases[-1] + gain * (w - neutral))
    return phases


WORDS = [61.0, 48.0, 49.3, 50.6, 52.0, 53.2, 54.0, 55.1, 56.0, 57.0]


def test_gain_known():
    fit = loopmeas.gain_fit(trajectory(0.0018, 61.4, WORDS), WORDS)
    assert abs(fit["gain"] - 0.0018) < 1e-9 and abs(fit["neutral"] - 61.4) < 1e-6, fit
    double = loopmeas.gain_fit(trajectory(0.0036, 61.4, WORDS), WORDS)
    assert abs(double["gain"] / fit["gain"] - 2) < 1e-6
    swapped = loopmeas.gain_fit(trajectory(-0.0018, 61.4, WORDS), WORDS)
    assert abs(swapped["gain"] + 0.0018) < 1e-9


def test_gain_latency_matters():
    # pairing each phase change with the word one cycle early gives a different gain
    phases = trajectory(0.0018, 61.4, WORDS)
    early = loopmeas.gain_fit(phases[1:], WORDS[:-1])
    assert abs(early["gain"] - 0.0018) > 2e-4, early


def test_gain_error_both_orders():
    assert abs(loopmeas.gain_error_pct(0.9, 1.0) - 10) < 1e-9
    assert abs(loopmeas.gain_error_pct(1.1, 1.0) - 10) < 1e-9
    assert abs(loopmeas.gain_error_pct(1.0, 0.8) - 25) < 1e-9
    assert abs(loopmeas.gain_error_pct(0.8, 1.0) - 20) < 1e-9
    assert abs(loopmeas.gain_error_pct(2.0, 1.0) - 100) < 1e-9
    assert abs(loopmeas.gain_error_pct(-1.0, 1.0) - 200) < 1e-9
    must_fail(loopmeas.gain_error_pct, 1.0, 0.0)
    must_fail(loopmeas.gain_error_pct, None, 1.0)
    must_fail(loopmeas.gain_error_pct, 1.0, float("nan"))


def test_gain_bad_inputs():
    phases = trajectory(0.0018, 61.4, WORDS)
    must_fail(loopmeas.gain_fit, phases, [61.0] * len(WORDS))
    must_fail(loopmeas.gain_fit, phases[:-1], WORDS)
    must_fail(loopmeas.gain_fit, phases[:3], WORDS[:2])
    must_fail(loopmeas.gain_fit, phases[:-1] + [float("nan")], WORDS)
    must_fail(loopmeas.gain_fit, phases, WORDS[:-1] + [None])
    must_fail(loopmeas.gain_fit, [0.3] * len(phases), WORDS)


# TRAJECTORY

def test_trajectory_known():
    transistor = [0.3, 0.25, 0.2, 0.15, 0.1]
    model = [0.3, 0.25, 0.23, 0.15, 0.1]
    assert abs(loopmeas.trajectory_error_pct(model, transistor, 0.3) - 10) < 1e-9
    assert abs(loopmeas.trajectory_error_pct(model, transistor, -0.3) - 10) < 1e-9
    assert abs(loopmeas.trajectory_error_pct(model, transistor, 0.15) - 20) < 1e-9


def test_trajectory_worst_in_both_orders():
    transistor = [0.3, 0.25, 0.2, 0.15, 0.1]
    early = [0.3, 0.31, 0.2, 0.14, 0.1]
    late = [0.3, 0.24, 0.2, 0.15, 0.16]
    assert abs(loopmeas.trajectory_error_pct(early, transistor, 0.3) - 20) < 1e-9
    assert abs(loopmeas.trajectory_error_pct(late, transistor, 0.3) - 20) < 1e-9
    below = [0.3, 0.25, 0.14, 0.15, 0.1]
    assert abs(loopmeas.trajectory_error_pct(below, transistor, 0.3) - 20) < 1e-9
    assert abs(loopmeas.trajectory_error_pct(transistor, below, 0.3) - 20) < 1e-9


def test_trajectory_bad_inputs():
    transistor = [0.3, 0.25, 0.2, 0.15, 0.1]
    must_fail(loopmeas.trajectory_error_pct, transistor[:-1], transistor, 0.3)
    must_fail(loopmeas.trajectory_error_pct, transistor, transistor, 0.0)
    must_fail(loopmeas.trajectory_error_pct, transistor[:2], transistor[:2], 0.3)
    must_fail(loopmeas.trajectory_error_pct, transistor[:-1] + [float("nan")], transistor, 0.3)


# DETECTOR ANCHOR

def test_detector_zero():
    edge = [2.31, 2.25, 2.19, 2.12, 2.08, 2.05, 2.03]
    logic = [(e - 2.01) for e in edge]
    fit = loopmeas.detector_zero(edge, logic)
    assert abs(fit["zero"] - 2.01) < 1e-9 and abs(fit["gain"] - 1) < 1e-9
    half = loopmeas.detector_zero(edge, [0.5 * v for v in logic])
    assert abs(half["gain"] - 0.5) < 1e-9 and abs(half["zero"] - 2.01) < 1e-9
    quantised = loopmeas.detector_zero(edge, [round(v * 20) / 20 for v in logic])
    assert abs(quantised["zero"] - 2.01) < 0.03
    must_fail(loopmeas.detector_zero, edge, [-v for v in logic])
    must_fail(loopmeas.detector_zero, [2.0] * 7, logic)
    must_fail(loopmeas.detector_zero, edge[:2], logic[:2])
    must_fail(loopmeas.detector_zero, edge, logic[:-1])


if __name__ == "__main__":
    from testrun import run_tests
    run_tests(globals())
