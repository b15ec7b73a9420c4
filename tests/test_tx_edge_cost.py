"""Pad edge of a current ramp through the pad pole, and its inverse."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))

import tx_edge_cost  # noqa: E402


def test_step_through_a_pole_gives_ln4():
    print("20-80 % of a step through one pole")
    tau = 5e-12
    assert tx_edge_cost.pad_edge(1e-16, tau) == pytest.approx(math.log(4) * tau, rel=2e-3)


def test_slow_ramp_through_a_fast_pole_keeps_its_own_edge():
    print("20-80 % of a ramp much slower than the pole")
    assert tx_edge_cost.pad_edge(40e-12, 0.05e-12) == pytest.approx(0.6 * 40e-12, rel=5e-3)


def test_current_edge_inverts_the_pad_edge():
    print("ramp found for a target pad edge")
    tau = 5.75e-12
    for target in (10e-12, 16.7e-12):
        ramp = tx_edge_cost.current_edge_for(target, tau)
        assert tx_edge_cost.pad_edge(ramp, tau) == pytest.approx(target, rel=1e-3)
    slow = tx_edge_cost.current_edge_for(16.7e-12, tau)
    fast = tx_edge_cost.current_edge_for(10e-12, tau)
    assert slow > 2 * fast


def test_pad_edge_faster_than_the_pole_fails():
    print("a pad edge faster than the pole alone fails")
    with pytest.raises(ValueError):
        tx_edge_cost.current_edge_for(5e-12, 5.75e-12)
