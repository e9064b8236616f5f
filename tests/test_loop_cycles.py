import math
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import loopmeas  # noqa: E402
from loopmeas import LoopMeasureError  # noqa: E402
from modelmeas import LOOP_LATENCY  # noqa: E402

VDD = 0.7
FCW = 23 + 93 / 128
T_REF = 4e-9
FIRST_FREF = 0.5e-9
CYCLES = 16
ALIGN = 2                   # FREF sample on which the logic reads the start phase
START = 0.3                 # UI
GAIN = 0.0018               # UI per code per cycle
NEUTRAL = 61.4              # word at which the phase stands still
PROPORTIONAL = 44.0         # codes per UI
CKR_AFTER_FALL = 60e-12
LOGIC_DELAY = 100e-12
EDGE = 10e-12
COUNT_OFFSET = 77


def logic_word(phase_ui):
    return min(max(round(NEUTRAL - PROPORTIONAL * phase_ui), 0), 127)


def build_run(folder, count_shift=0, phase_bits_reversed=False, sign=1):
    """A loop run as the loop deck writes it: FREF, CKV and CKR in a wrdata file, and the
    logic's count, phase error and fine word in a VCD trace, with the logic's pipeline.
    The phase moves by GAIN times the fine word averaged over each reference cycle."""
    fref = [FIRST_FREF + k * T_REF for k in range(CYCLES)]
    period = T_REF / FCW

    # phase and words, cycle by cycle; the word changes 0.3 ns into a cycle
    word = logic_word(0.0)
    phases = [START - ALIGN * GAIN * (word - NEUTRAL)]
    word_changes = [(0.0, word)]
    for k in range(CYCLES - 1):
        average = word
        if k >= ALIGN + LOOP_LATENCY:
            new = logic_word(sign * phases[k - LOOP_LATENCY])
            word_changes.append((fref[k] + 0.3e-9, new))
            average = (word * 0.3e-9 + new * (T_REF - 0.3e-9)) / T_REF
            word = new
        phases.append(phases[k] + GAIN * (average - NEUTRAL))

    # CKV edges from the DCO phase
    dco_phase = [0.37]
    for k in range(CYCLES - 1):
        dco_phase.append(dco_phase[k] + FCW - (phases[k + 1] - phases[k]))
    ckv = []
    ckr = []
    caught = []
    for k in range(CYCLES - 1):
        p0, p1 = dco_phase[k], dco_phase[k + 1]
        n = math.floor(p0) + 1
        while n <= p1:
            ckv.append(fref[k] + (n - p0) / (p1 - p0) * T_REF)
            n += 1
    ckv.insert(0, ckv[0] - period)

    # retimer: the first CKV rise after FREF, then CKR after its fall
    for t in fref[:-1]:
        index = next(i for i, r in enumerate(ckv) if r > t)
        caught.append(index)
        ckr.append(ckv[index] + period / 2 + CKR_AFTER_FALL)

    def wave(rises, falls):
        points = [(0.0, 0.0)]
        for t, high in sorted([(r, 1) for r in rises] + [(f, 0) for f in falls]):
            points.append((t - EDGE / 2, VDD * (1 - high)))
            points.append((t + EDGE / 2, VDD * high))
        return points

    def level(points, t):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
        return points[-1][1]

    waves = [wave(fref, [t + T_REF / 2 for t in fref]),
             wave(ckv, [t + period / 2 for t in ckv]),
             wave(ckr, [t + T_REF / 2 for t in ckr])]
    end = fref[-1] + 0.4e-9
    stamps = sorted({t for w in waves for t, _ in w if 0 <= t <= end} | {end})
    lines = []
    for t in stamps:
        lines.append(" ".join(f"{t:.9e} {level(w, t):.6e}" for w in waves))
    (folder / "edges").write_text("\n".join(lines) + "\n")

    # logic trace
    counts = []
    logic_phases = []
    for k in range(CYCLES - 3):
        counts.append((ckr[k + 1 + count_shift] + LOGIC_DELAY, (caught[k] + COUNT_OFFSET) % 256))
        # the skipped sample before the alignment also shows the start phase
        if k in (ALIGN - 1, ALIGN):
            code = round(START * 128)
        else:
            code = round(phases[k] * 128) if k > ALIGN else 0
        if k < CYCLES - 3:
            logic_phases.append((ckr[k + 2] + LOGIC_DELAY, code))
    names = ([f"drv{i}" for i in reversed(range(8))] + [f"dphase{i}" for i in reversed(range(12))]
             + [f"df{i}" for i in reversed(range(7))])
    symbols = {name: chr(33 + i) for i, name in enumerate(names)}
    events = []
    for t, value in counts:
        events += [(t, f"drv{b}", (value >> b) & 1) for b in range(8)]
    for t, value in logic_phases:
        bits = [(value >> b) & 1 for b in range(12)]
        if phase_bits_reversed:
            bits.reverse()
        events += [(t, f"dphase{b}", bits[b]) for b in range(12)]
    for t, value in word_changes:
        events += [(t, f"df{b}", (value >> b) & 1) for b in range(7)]
    text = ["$timescale 1 fs $end"]
    text += [f"$var wire 1 {symbols[n]} {n} $end" for n in names]
    text += ["$enddefinitions $end", "#0"] + [f"0{symbols[n]}" for n in names]
    for t in sorted({round(t * 1e15) for t, _, _ in events}):
        text.append(f"#{t}")
        text += [f"{v}{symbols[n]}" for u, n, v in events if round(u * 1e15) == t]
    (folder / "logic.vcd").write_text("\n".join(text) + "\n")
    record = dict(edges=str(folder / "edges"), logic=str(folder / "logic.vcd"))
    return record, phases


def measure(**options):
    folder = Path(tempfile.mkdtemp())
    record, phases = build_run(folder, **options)
    samples, anchor = loopmeas.loop_cycles(record, VDD / 2, FCW, round(START * 128))
    return samples, anchor, phases


def test_known_run():
    samples, anchor, phases = measure()
    assert abs(samples[0]["fref"] - (FIRST_FREF + ALIGN * T_REF)) < 1e-12
    assert len(samples) == CYCLES - 3 - ALIGN, len(samples)
    assert abs(anchor["gain"] - 1) < 0.02, anchor
    for k, s in enumerate(samples):
        assert abs(s["phase"] - phases[ALIGN + k]) < 5e-3, (k, s["phase"], phases[ALIGN + k])
    assert loopmeas.count_errors([s["caught"] for s in samples], [s["count"] for s in samples]) == 0
    corrections = [s["word_mid"] - round(NEUTRAL) for s in samples]
    assert loopmeas.sign_errors([s["phase"] for s in samples], corrections, latency=LOOP_LATENCY) == 0
    fit = loopmeas.gain_fit([s["phase"] for s in samples], [s["word"] for s in samples[:-1]])
    assert abs(fit["gain"] / GAIN - 1) < 0.02, fit
    assert abs(fit["neutral"] - NEUTRAL) < 0.2, fit
    assert abs(samples[0]["phase"] - START) < 5e-3
    words = [s["word_at_fref"] for s in samples]
    first = [k for k, w in enumerate(words) if w != words[0]][0]
    assert first == LOOP_LATENCY + 1, words


def test_count_read_a_cycle_late():
    # A cycle holds 23 or 24 edges, so the slip shows wherever two neighbours differ.
    samples, _, _ = measure(count_shift=1)
    errors = loopmeas.count_errors([s["caught"] for s in samples], [s["count"] for s in samples])
    assert errors >= 3, errors


def test_swapped_sign_loop():
    samples, _, _ = measure(sign=-1)
    corrections = [s["word_mid"] - round(NEUTRAL) for s in samples]
    assert loopmeas.sign_errors([s["phase"] for s in samples], corrections) >= 5


def test_phase_bits_reversed():
    try:
        measure(phase_bits_reversed=True)
    except LoopMeasureError:
        return
    raise AssertionError("a reversed phase word was accepted")


def test_missing_and_garbled_run():
    folder = Path(tempfile.mkdtemp())
    record, _ = build_run(folder)
    for key, damage in (("edges", lambda text: ""), ("logic", lambda text: text.replace("dphase3", "dphaseX")),
                        ("edges", lambda text: text.replace("e-", "e+", 7)),
                        ("logic", lambda text: text.replace("$timescale 1 fs $end", ""))):
        broken = dict(record)
        path = folder / f"broken_{key}"
        path.write_text(damage(Path(record[key]).read_text()))
        broken[key] = str(path)
        try:
            loopmeas.loop_cycles(broken, VDD / 2, FCW, round(START * 128))
        except (LoopMeasureError, ValueError):
            continue
        raise AssertionError(f"a damaged {key} file was accepted")
    gone = dict(record, logic=str(folder / "absent.vcd"))
    try:
        loopmeas.loop_cycles(gone, VDD / 2, FCW, round(START * 128))
    except LoopMeasureError:
        pass
    else:
        raise AssertionError("a missing trace was accepted")
    try:
        loopmeas.loop_cycles(record, VDD / 2, FCW, round(0.2 * 128))
    except LoopMeasureError:
        pass
    else:
        raise AssertionError("a run that never aligned to the start phase was accepted")


if __name__ == "__main__":
    from testrun import run_tests
    run_tests(globals())
