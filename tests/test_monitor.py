import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import monitor  # noqa: E402
from edges import MeasureError  # noqa: E402

VDD = 0.7


def fails(call, *args):
    try:
        call(*args)
    except MeasureError:
        return True
    return False


def outputs(count, done=1, fail=0, high=VDD):
    """Final output levels as the deck prints them, count most significant bit first."""
    levels = {"done": done * high, "fail": fail * high}
    for bit in range(16):
        levels[f"count{bit}"] = high if (count >> bit) & 1 else 0.0
    return levels


# EXPECTED COUNT
assert monitor.expected_count(32, 16) == 32
assert monitor.expected_count(32, 24) == 48
assert monitor.expected_count(256, 23 + 93 / 128) == 256 * (23 + 93 / 128) / 16

# WORD DECODE
assert monitor.word([VDD, 0, 0, 0, 0, 0], VDD) == 32
assert monitor.word([0, 0, 0, 0, 0, VDD], VDD) == 1
assert monitor.word([VDD, VDD, 0, 0, 0, 0], VDD) == 48
assert monitor.word([0.05, 0.68, 0.02], VDD) == 2
assert fails(monitor.word, [], VDD)
assert fails(monitor.word, [VDD, 0.35, 0], VDD)

# RESULT FROM THE OUTPUT LEVELS
result = monitor.monitor_result(outputs(48), VDD)
assert result == {"count": 48, "fail": 0}, result
result = monitor.monitor_result(outputs(32, fail=1), VDD)
assert result == {"count": 32, "fail": 1}, result
result = monitor.monitor_result(outputs(0x8001), VDD)
assert result["count"] == 0x8001, result
assert fails(monitor.monitor_result, outputs(48, done=0), VDD)
missing = outputs(48)
del missing["count7"]
assert fails(monitor.monitor_result, missing, VDD)
garbled = outputs(48)
garbled["count4"] = 0.4
assert fails(monitor.monitor_result, garbled, VDD)

# WORST ERROR, BOTH ORDERS
expected = {16: 32.0, 24: 48.0}
assert monitor.count_error({16: 32, 24: 48}, expected) == 0
assert monitor.count_error({16: 33, 24: 46}, expected) == 2
assert monitor.count_error({16: 29, 24: 49}, expected) == 3
assert monitor.count_error({16: 64, 24: 48}, expected) == 32
assert monitor.count_error({16: 32, 24: 24}, expected) == 24
assert fails(monitor.count_error, {16: 32}, expected)
assert fails(monitor.count_error, {}, {})
assert fails(monitor.count_error, {16: 32, 20: 40}, expected)

print("test_monitor: pass")
