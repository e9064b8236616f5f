import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import spicerun  # noqa: E402

# A linear period law: 100 ps with every bank off, fine LSB 0.01 ps
TABLE = {"t0_ps": 100.0, "law": 0.0,
         "coarse_ps": [2.0 * 2 ** b for b in range(6)],
         "medium_ps": [0.08 * 2 ** b for b in range(7)],
         "fine_ps": [0.01 * 2 ** b for b in range(7)]}


def must_fail(call, *args):
    try:
        call(*args)
    except (spicerun.SimError, ValueError):
        return
    raise AssertionError(f"{call.__name__} accepted bad input")


def test_neutral_fine():
    # coarse 3 and medium 10 give 100 + 6 + 0.8 ps; 106.8 + 0.01 f ps is on target at f = 42.5
    target = 1e12 / (106.8e-12 * 1e12 + 0.425)
    neutral = loop.model_neutral_fine(TABLE, 3, 10, target)
    assert abs(neutral - 42.5) < 1e-6, neutral
    twice = dict(TABLE, fine_ps=[0.02 * 2 ** b for b in range(7)])
    assert abs(loop.model_neutral_fine(twice, 3, 10, target) - 21.25) < 1e-6
    must_fail(loop.model_neutral_fine, TABLE, 3, 10, 1e12 / 120.0)


def test_alignment():
    assert loop.model_alignment([61] * 5 + [48, 49, 50]) == 1
    assert loop.model_alignment([61, 61, 61, 61, 62, 50]) == 0
    must_fail(loop.model_alignment, [61, 61, 61, 62, 50])
    must_fail(loop.model_alignment, [61] * 8)
    must_fail(loop.model_alignment, [61, 48, 49, 50])


def test_trajectory_and_gain():
    gain, neutral = 0.0036, 56.0
    words = [56, 56, 56, 56, 56, 45, 46, 47, 48, 49, 50, 51]
    errors = [1.7]
    for w in words[1:]:
        errors.append(errors[-1] + gain * (w - neutral))
    phases, fit = loop.trajectory_and_gain(errors, words, 2, 9, 0.3)
    assert len(phases) == 9 and abs(phases[0] - 0.3) < 1e-12
    assert abs(phases[4] - (0.3 + errors[6] - errors[2])) < 1e-12
    assert abs(fit["gain"] - gain) < 1e-9 and abs(fit["neutral"] - neutral) < 1e-6
    must_fail(loop.trajectory_and_gain, errors, words[:-1], 2, 9, 0.3)
    must_fail(loop.trajectory_and_gain, errors, words, 4, 9, 0.3)


if __name__ == "__main__":
    from testrun import run_tests
    run_tests(globals())
