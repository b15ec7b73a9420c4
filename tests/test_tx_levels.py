"""TX line levels: each bit's step on a line and the balanced traffic mean."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

LIBRARY = Path(__file__).resolve().parents[1] / "benches" / "lib"
sys.path.insert(0, str(LIBRARY))

import tx_levels  # noqa: E402

UI = 62.5e-12
FIRST = 200e-12
DELAY = 70e-12


def prbs7(seed, count):
    """The bench's PRBS7 stream."""
    state = seed & 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def line_wave(streams, steps, mean, edge=10e-12, spacing=0.25e-12):
    """Line voltage from streams of bits: mean plus half a step up or down per stream, with linear edges."""
    count = len(next(iter(streams.values())))
    time = np.arange(0.0, FIRST + (count + 2) * UI + DELAY, spacing)
    volts = np.full(time.size, mean)
    for name, bits in streams.items():
        signs = 2.0 * np.asarray(bits) - 1
        launch = FIRST + DELAY + np.arange(count) * UI
        level = np.full(time.size, -0.5 * steps[name])
        for n in range(count):
            ramp = np.clip((time - launch[n]) / edge + 0.5, 0, 1)
            before = signs[n - 1] if n else -1.0
            level += 0.5 * steps[name] * (signs[n] - before) * ramp
        volts += level
    return time, volts


STREAMS = {"bit0": prbs7(0x35, 194), "bit2": prbs7(0x13, 194)}
STEPS = {"bit0": 0.0288, "bit2": -0.0312}


def test_steps_and_balanced_mean_known_answer():
    print("fitting two streams of known steps on one line")
    time, volts = line_wave(STREAMS, STEPS, 0.1126)
    level, steps, residual = tx_levels.fit_steps(time, volts, STREAMS, FIRST, UI, DELAY, 64, 127)
    assert level == pytest.approx(0.1126, abs=1e-7)
    assert steps["bit0"] == pytest.approx(0.0288, abs=1e-7)
    assert steps["bit2"] == pytest.approx(-0.0312, abs=1e-7)
    assert residual < 1e-7
    mean = tx_levels.balanced_mean(time, volts, STREAMS, steps, FIRST, UI, DELAY, 64, 127)
    assert mean == pytest.approx(0.1126, abs=2e-6)


def test_imbalance_is_taken_out():
    print("a window with more 1s than 0s must still give the balanced mean")
    # A window of whole pattern periods starts and ends on the same edge, as one PRBS7 period does.
    streams = {"bit1": np.array([1, 1, 1, 0, 1, 1, 0, 1, 1, 1, 0, 1] * 4)}
    time, volts = line_wave(streams, {"bit1": 0.04}, 0.1)
    raw = tx_levels.period_averages(time, volts, FIRST + 2 * UI + DELAY, 36 * UI, 1)[0]
    assert raw > 0.1 + 0.005
    level, steps, _ = tx_levels.fit_steps(time, volts, streams, FIRST, UI, DELAY, 2, 36)
    mean = tx_levels.balanced_mean(time, volts, streams, steps, FIRST, UI, DELAY, 2, 36)
    assert mean == pytest.approx(0.1, abs=5e-6)


def test_order_of_streams_does_not_matter():
    print("the same streams given in both orders")
    time, volts = line_wave(STREAMS, STEPS, 0.1126)
    forward = tx_levels.fit_steps(time, volts, STREAMS, FIRST, UI, DELAY, 64, 127)[1]
    backward = tx_levels.fit_steps(time, volts, dict(reversed(list(STREAMS.items()))), FIRST, UI, DELAY, 64, 127)[1]
    assert forward["bit0"] == pytest.approx(backward["bit0"], abs=1e-9)
    assert forward["bit2"] == pytest.approx(backward["bit2"], abs=1e-9)
    assert forward["bit0"] > 0 > forward["bit2"]


def test_window_outside_the_record_fails():
    print("a window past the record's end must fail")
    time, volts = line_wave(STREAMS, STEPS, 0.1126)
    with pytest.raises(ValueError, match="outside"):
        tx_levels.fit_steps(time[:1000], volts[:1000], STREAMS, FIRST, UI, DELAY, 64, 127)


def test_streams_that_move_together_fail():
    print("two equal streams cannot be told apart")
    same = {"bit0": STREAMS["bit0"], "bit1": STREAMS["bit0"].copy()}
    time, volts = line_wave({"bit0": STREAMS["bit0"]}, {"bit0": 0.03}, 0.1)
    with pytest.raises(ValueError, match="independently"):
        tx_levels.fit_steps(time, volts, same, FIRST, UI, DELAY, 64, 127)


def test_garbled_stream_fails():
    print("a stream with other characters must fail")
    with pytest.raises(ValueError):
        tx_levels.bit_vector("bit0", "0102")
    with pytest.raises(ValueError):
        tx_levels.bit_vector("bit0", "")


def test_command_line(tmp_path):
    print("the script prints each line's mean and steps from a wrdata file")
    time, volts = line_wave(STREAMS, STEPS, 0.1126)
    record = tmp_path / "lines.txt"
    np.savetxt(record, np.column_stack([time, volts]), header="time v(pad1)", comments="")
    bits = {name: "".join(str(bit) for bit in values) for name, values in STREAMS.items()}
    result = subprocess.run(
        [sys.executable, str(LIBRARY / "tx_levels.py"), str(record), "--line", "line1=v(pad1)",
         "--stream", f"bit0={bits['bit0']}", "--stream", f"bit2={bits['bit2']}",
         "--first-edge", str(FIRST), "--delay", str(DELAY), "--skip", "64", "--count", "127"],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["line1_mean"]) == pytest.approx(0.1126, abs=2e-6)
    assert float(figures["line1_step_bit2"]) == pytest.approx(-0.0312, abs=1e-6)


def test_command_line_refuses_a_missing_vector(tmp_path):
    print("a line that the record does not hold must fail")
    time, volts = line_wave(STREAMS, STEPS, 0.1126)
    record = tmp_path / "lines.txt"
    np.savetxt(record, np.column_stack([time, volts]), header="time v(pad1)", comments="")
    result = subprocess.run(
        [sys.executable, str(LIBRARY / "tx_levels.py"), str(record), "--line", "line2=v(pad2)",
         "--stream", "bit0=" + "".join(str(bit) for bit in STREAMS["bit0"]),
         "--first-edge", str(FIRST), "--delay", str(DELAY), "--skip", "64", "--count", "127"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "no vector v(pad2)" in result.stdout + result.stderr
