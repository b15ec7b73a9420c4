#!/usr/bin/env python3
"""Eye cost of bit 0's slow pad edge, from the peak-distortion model."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import pda  # noqa: E402

PAD = 120e-15
TERMINATION = 70.0
T0_IMPEDANCE = 151.8


def pad_edge(current_edge, tau, step=0.01e-12):
    """20-80 % time of a linear current ramp through a single pole."""
    span = current_edge + 12 * tau
    time = np.arange(0.0, span, step)
    ramp = np.clip(time / current_edge, 0.0, 1.0) if current_edge > 0 else np.ones_like(time)
    volts = np.empty_like(time)
    level = 0.0
    decay = np.exp(-step / tau)
    for index, drive in enumerate(ramp):
        level = drive + (level - drive) * decay
        volts[index] = level
    volts /= volts[-1]
    return float(np.interp(0.8, volts, time) - np.interp(0.2, volts, time))


def current_edge_for(target, tau):
    """Current ramp whose pad edge through tau is target, by bisection."""
    if pad_edge(0.0 + 1e-15, tau) > target:
        raise ValueError(f"a {target * 1e12:.1f} ps pad edge is faster than the pad pole alone")
    low, high = 1e-15, 10 * target
    for _ in range(60):
        middle = (low + high) / 2
        if pad_edge(middle, tau) > target:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--measured", type=float, default=16.7, help="bit 0's mean pad edge, ps")
    parser.add_argument("--budget", type=float, default=10.0, help="pad edge budget, ps")
    parser.add_argument("--rscale", type=float, action="append", help="resistor scale (default 1.0 and 0.8)")
    arguments = parser.parse_args(argv)
    rscales = arguments.rscale or [1.0, 0.8]

    for rscale in rscales:
        cscale = pda.CORNER_CSCALE.get(rscale, 1.0)
        load = TERMINATION * T0_IMPEDANCE / (TERMINATION + T0_IMPEDANCE) * rscale
        tau = load * PAD * cscale
        edges = {}
        for name, target in (("budget", arguments.budget), ("measured", arguments.measured)):
            edges[name] = current_edge_for(target * 1e-12, tau)
        print(f"tx_edge_cost: rscale {rscale:g}, cscale {cscale:g}, t0 pad pole {tau * 1e12:.2f} ps, "
              f"current ramps {edges['budget'] * 1e12:.1f} and {edges['measured'] * 1e12:.1f} ps", flush=True)

        # bit 0's symbol takes the slow ramp, every other bit the budget's
        fast = pda.pulse_responses(rscale=rscale, cscale=cscale, edge=edges["budget"])
        slow = pda.pulse_responses(rscale=rscale, cscale=cscale, edge=edges["measured"])
        mixed = pda.Responses(**{**fast.__dict__, "bits": fast.bits.copy()})
        mixed.bits[:, 0, :] = slow.bits[:, 0, :]

        tag = f"r{rscale:g}".replace(".", "p")
        for bit in range(len(pda.BUNDLE)):
            budget = pda.peak_distortion(fast, bit)
            measured = pda.peak_distortion(mixed, bit)
            print(f"bit{bit}_eye_height_budget_mv_{tag} = {budget.height * 1e3:.3f}")
            print(f"bit{bit}_eye_height_measured_mv_{tag} = {measured.height * 1e3:.3f}")
            print(f"bit{bit}_eye_width_budget_ui_{tag} = {budget.width:.4f}")
            print(f"bit{bit}_eye_width_measured_ui_{tag} = {measured.width:.4f}")
            print(f"bit{bit}_width_estimate_budget_ui_{tag} = {budget.width_estimate:.4f}")
            print(f"bit{bit}_width_estimate_measured_ui_{tag} = {measured.width_estimate:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
