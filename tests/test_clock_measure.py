"""Sampling instant from sliding edges."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))

import clock_measure  # noqa: E402
from clock_measure import MeasureError, read_samples, sampling_instant  # noqa: E402


def sweep(instant, start=-10e-12, step=0.5e-12, count=96):
    """Edges every step from start, seen when they come before the instant."""
    offsets = [start + index * step for index in range(count)]
    return [(offset, offset < instant) for offset in offsets]


def test_known_instant():
    print("known instant at 12.3 ps")
    instant, width = sampling_instant(sweep(12.3e-12))
    assert instant == pytest.approx(12.25e-12, abs=0.3e-12)
    assert width == pytest.approx(0.0, abs=1e-15)


def test_catches_a_factor_of_two_and_the_sign():
    print("instants at 6 and 12 ps, and at -6 ps, are told apart")
    assert sampling_instant(sweep(6e-12))[0] == pytest.approx(6e-12, abs=0.3e-12)
    assert sampling_instant(sweep(12e-12))[0] == pytest.approx(12e-12, abs=0.3e-12)
    assert sampling_instant(sweep(-6e-12, start=-20e-12))[0] == pytest.approx(-6e-12, abs=0.3e-12)


def test_order_of_the_samples_does_not_matter():
    print("the same samples forwards and backwards")
    samples = sweep(9.1e-12)
    assert sampling_instant(samples) == sampling_instant(list(reversed(samples)))


def test_dither_near_the_instant_averages():
    print("one flipped decision either side of 10.25 ps")
    samples = sweep(10.25e-12)
    flipped = (9.0e-12, 11.5e-12)
    samples = [(offset, (not seen) if min(abs(offset - f) for f in flipped) < 0.1e-12 else seen)
               for offset, seen in samples]
    instant, _ = sampling_instant(samples)
    assert instant == pytest.approx(10.25e-12, abs=0.3e-12)


def test_swapped_edge_fails():
    print("a slicer that sees only late edges is refused")
    samples = [(offset, not seen) for offset, seen in sweep(12e-12)]
    with pytest.raises(MeasureError):
        sampling_instant(samples)


def test_no_switch_fails():
    print("all seen, or none seen, is refused")
    with pytest.raises(MeasureError):
        sampling_instant(sweep(100e-12))
    with pytest.raises(MeasureError):
        sampling_instant(sweep(-100e-12))


def test_instant_at_the_window_end_fails():
    print("an instant outside the sliding window is refused")
    with pytest.raises(MeasureError):
        sampling_instant(sweep(-9.2e-12))


def test_garbled_and_missing_input_fail(tmp_path):
    print("garbled rows and a missing file fail")
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{offset:.6e} {int(seen)}\n" for offset, seen in sweep(5e-12)))
    assert clock_measure.main(["sampling", str(good)]) == 0
    for text in ("1e-12 2\n", "abc 1\n", "1e-12\n", "nan 1\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            read_samples(bad)
        assert clock_measure.main(["sampling", str(bad)]) == 1
    assert clock_measure.main(["sampling", str(tmp_path / "missing.txt")]) == 1


def test_command_prints_the_instant(tmp_path, capsys):
    print("the command line prints sample_ps")
    path = tmp_path / "samples.txt"
    path.write_text("".join(f"{offset:.6e} {int(seen)}\n" for offset, seen in sweep(7.7e-12)))
    assert clock_measure.main(["sampling", str(path)]) == 0
    assert "sample_ps = 7.7500" in capsys.readouterr().out
