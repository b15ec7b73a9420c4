"""Lane report: clock crossings and slicer decisions."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane_report  # noqa: E402

VDD = 0.7
PERIOD = lane_report.PERIOD


def clock(time, delay, vdd=VDD, edge=10e-12):
    """Trapezoid clock of one period, rising at delay + n * PERIOD."""
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_rising_crossings_known_times():
    time = np.arange(0, 1e-9, 0.5e-12)
    wave = clock(time, 30e-12)
    edges = lane_report.rising_crossings(time, wave, VDD / 2)
    expected = 30e-12 + 5e-12 + np.arange(edges.size) * PERIOD
    assert edges.size == 8
    assert np.allclose(edges, expected, atol=0.1e-12)


def test_rising_crossings_ignore_falling_edges():
    time = np.arange(0, 1e-9, 0.5e-12)
    inverted = VDD - clock(time, 30e-12)
    edges = lane_report.rising_crossings(time, inverted, VDD / 2)
    # the inverted clock rises where the clock falls, half a period later
    assert np.allclose(edges[0], 30e-12 + PERIOD / 2 + 5e-12, atol=0.1e-12)


def decisions_waves(time, even_bits, odd_bits, delay=40e-12):
    """ck, ckb and slicer outputs that change 20 ps after each own clock edge."""
    ck = clock(time, delay)
    ckb = clock(time, delay + PERIOD / 2)
    waves = {"v(xrx.ck)": ck, "v(xrx.ckb)": ckb}
    for half, bits, start in (("e", even_bits, delay), ("o", odd_bits, delay + PERIOD / 2)):
        q = np.zeros_like(time)
        for n, bit in enumerate(bits):
            edge = start + 5e-12 + n * PERIOD + 20e-12
            q[time >= edge] = VDD * bit
        waves[f"v(q0{half})"] = q
    return waves


def test_slicer_events_interleave_in_time_order():
    time = np.arange(0, 2e-9, 0.5e-12)
    even = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1]
    odd = [0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0]
    waves = decisions_waves(time, even, odd)
    instants, decisions = lane_report.slicer_events(time, waves, 0, VDD, 0.0)
    assert np.all(np.diff(instants) > 0)
    assert np.allclose(np.diff(instants), PERIOD / 2, atol=0.2e-12)

    # the decision read at each edge is the one that edge made
    interleaved = [bit for pair in zip(even, odd) for bit in pair]
    assert list(decisions[:len(interleaved) - 2]) == interleaved[:len(interleaved) - 2]


def test_slicer_events_add_the_aperture():
    time = np.arange(0, 1e-9, 0.5e-12)
    waves = decisions_waves(time, [1] * 8, [0] * 8)
    early, _ = lane_report.slicer_events(time, waves, 0, VDD, 0.0)
    late, _ = lane_report.slicer_events(time, waves, 0, VDD, 12e-12)
    assert np.allclose(late - early, 12e-12)


def test_slicer_events_missing_vector_fails():
    time = np.arange(0, 1e-9, 0.5e-12)
    waves = decisions_waves(time, [1] * 8, [0] * 8)
    del waves["v(q0o)"]
    with pytest.raises(KeyError):
        lane_report.slicer_events(time, waves, 0, VDD, 0.0)
