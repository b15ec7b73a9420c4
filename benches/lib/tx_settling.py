#!/usr/bin/env python3
"""Settling of the transmitter's supply current after traffic starts."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import measure  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI


def period_averages(time, values, start, period, count):
    """Mean of a waveform over each of count periods from start, on uneven time steps.

    The waveform is taken as linear between samples, so each average is exact for
    what ngspice wrote.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(f"time and values must be matching vectors, got {time.shape} and {values.shape}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must hold at least two strictly increasing samples")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise ValueError("the waveform holds NaN or infinite values")
    if period <= 0 or count < 1:
        raise ValueError(f"period {period} and count {count} must be positive")
    bounds = start + period * np.arange(count + 1)
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError(
            f"periods from {bounds[0]:.4g} s to {bounds[-1]:.4g} s fall outside the record "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")

    # integrate up to every sample, then up to every bound
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    integral = np.concatenate(([0.0], np.cumsum(steps)))
    index = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, time.size - 2)
    at_bound = np.interp(bounds, time, values)
    partial = (bounds - time[index]) * (values[index] + at_bound) / 2
    totals = integral[index] + partial
    return np.diff(totals) / period


def settling(averages, period, skip, window, tolerance):
    """Settling figures of a series of period averages.

    The final value is the mean over the counted window (skip periods in, window
    periods long). The settling time is the start of the first period after which
    every average up to the window's end stays within tolerance of the final value.
    The change over the window is the least-squares slope times the window, as a
    fraction of the final value.
    """
    averages = np.asarray(averages, dtype=float)
    if skip < 0 or window < 2 or skip + window > averages.size:
        raise ValueError(f"a window of {window} periods after {skip} needs {skip + window}, "
                         f"the record holds {averages.size}")
    counted = averages[skip:skip + window]
    final = counted.mean()
    if final == 0:
        raise ValueError("the final value is zero")

    error = np.abs(averages[:skip + window] / final - 1)
    outside = np.nonzero(error > tolerance)[0]
    settle = 0.0 if outside.size == 0 else (outside[-1] + 1) * period

    index = np.arange(window)
    slope = np.polyfit(index, counted, 1)[0]
    change = slope * window / final
    spread = (counted.max() - counted.min()) / final
    return {"final": final, "settle": settle, "change": change, "spread": spread}


def named_vector(entry, waves, path, prog):
    """Name and values of a NAME=VECTOR argument; a garbled entry or a missing vector ends the script."""
    name, _, vector = entry.partition("=")
    if not name or not vector:
        raise SystemExit(f"{prog}: '{entry}' is not NAME=VECTOR")
    if vector not in waves:
        raise SystemExit(f"{prog}: no vector {vector} in {path}")
    return name, waves[vector]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file with a header: time, then each current")
    parser.add_argument("--start", type=float, required=True, help="traffic start, s")
    parser.add_argument("--skip-ui", type=int, default=64)
    parser.add_argument("--window-ui", type=int, default=128)
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--current", action="append", required=True,
                        help="NAME=VECTOR: a current to report, as written in the file")
    arguments = parser.parse_args(argv)

    if arguments.skip_ui % 2 or arguments.window_ui % 2:
        raise SystemExit("tx_settling: skip and window must be whole clock periods (even UI counts)")
    skip = arguments.skip_ui // 2
    window = arguments.window_ui // 2
    time, waves = measure.read_wrdata(arguments.waves)
    print(f"tx_settling: {time.size} points, {skip} periods skipped, {window} counted", flush=True)

    for entry in arguments.current:
        name, values = named_vector(entry, waves, arguments.waves, "tx_settling")
        averages = period_averages(time, values, arguments.start, PERIOD, skip + window)
        figures = settling(averages, PERIOD, skip, window, arguments.tolerance)
        print(f"{name}_ma = {figures['final'] * 1e3:.6g}")
        print(f"{name}_mw = {figures['final'] * arguments.vdd * 1e3:.6g}")
        print(f"{name}_settle_ui = {figures['settle'] / UI:.6g}")
        print(f"{name}_window_change = {figures['change']:.6g}")
        print(f"{name}_window_spread = {figures['spread']:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
