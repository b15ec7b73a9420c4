#!/usr/bin/env python3
"""Line levels of the transmitter: each bit's step on each line and the balanced traffic mean."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tx_settling import named_vector, period_averages  # noqa: E402
from model import measure  # noqa: E402


def bit_vector(name, text):
    """Bits of a stream given as a string of 0 and 1."""
    if not text or set(text) - {"0", "1"}:
        raise ValueError(f"stream {name} must be a string of 0 and 1, got '{text}'")
    return np.array([int(bit) for bit in text])


def fit_steps(time, volts, streams, first_edge, unit, delay, skip, count):
    """Level at every bit's middle, fitted as a mean plus one step per stream.

    Bit n of every stream leaves its clock edge at first_edge + n * unit and reaches the
    line delay later, so it is read half a unit after that. Each stream adds half its
    step above the mean for a 1 and takes half off for a 0. Returns the mean, the steps
    in the order of streams and the rms residual.
    """
    names = list(streams)
    if not names:
        raise ValueError("no stream to fit")
    if skip < 0 or count < len(names) + 2:
        raise ValueError(f"{count} bits after {skip} cannot fit {len(names)} steps")
    for name in names:
        if streams[name].size < skip + count:
            raise ValueError(f"stream {name} holds {streams[name].size} bits, the window needs {skip + count}")
    centres = first_edge + (np.arange(skip, skip + count) + 0.5) * unit + delay
    if centres[0] < time[0] or centres[-1] > time[-1]:
        raise ValueError(f"bit middles from {centres[0]:.4g} s to {centres[-1]:.4g} s fall outside the record")
    levels = np.interp(centres, time, volts)

    # one column of +-1/2 for each stream, and the mean
    signs = np.column_stack([streams[name][skip:skip + count] - 0.5 for name in names])
    matrix = np.column_stack([np.ones(count), signs])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the streams do not vary independently over the window")
    solution, *_ = np.linalg.lstsq(matrix, levels, rcond=None)
    residual = levels - matrix @ solution
    return solution[0], dict(zip(names, solution[1:])), float(np.sqrt(np.mean(residual ** 2)))


def balanced_mean(time, volts, streams, steps, first_edge, unit, delay, skip, count):
    """Time average over the window less each stream's share of its own imbalance.

    A window with more 1s than 0s of a stream sits that stream's step times the excess
    share above the level that balanced traffic gives.
    """
    start = first_edge + skip * unit + delay
    average = period_averages(time, volts, start, count * unit, 1)[0]
    for name, step in steps.items():
        bits = streams[name][skip:skip + count]
        average -= step * (bits.mean() - 0.5)
    return average


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file with a header: time, then each line voltage")
    parser.add_argument("--line", action="append", required=True, help="NAME=VECTOR: a line voltage to report")
    parser.add_argument("--stream", action="append", required=True, help="NAME=BITS: a stream from bit 0")
    parser.add_argument("--first-edge", type=float, required=True, help="clock edge of bit 0, s")
    parser.add_argument("--unit", type=float, default=62.5e-12)
    parser.add_argument("--delay", type=float, required=True, help="clock edge to line, s")
    parser.add_argument("--skip", type=int, required=True, help="bits before the window")
    parser.add_argument("--count", type=int, required=True, help="bits in the window")
    arguments = parser.parse_args(argv)

    # read the streams and the record
    streams = {}
    for entry in arguments.stream:
        name, _, text = entry.partition("=")
        if not name:
            raise SystemExit(f"tx_levels: '{entry}' is not NAME=BITS")
        try:
            streams[name] = bit_vector(name, text)
        except ValueError as error:
            raise SystemExit(f"tx_levels: {error}")
    time, waves = measure.read_wrdata(arguments.waves)
    print(f"tx_levels: {time.size} points, {arguments.count} bits after {arguments.skip}", flush=True)

    # fit and average each line
    for entry in arguments.line:
        name, values = named_vector(entry, waves, arguments.waves, "tx_levels")
        try:
            level, steps, residual = fit_steps(time, values, streams, arguments.first_edge,
                                               arguments.unit, arguments.delay, arguments.skip, arguments.count)
            mean = balanced_mean(time, values, streams, steps, arguments.first_edge,
                                 arguments.unit, arguments.delay, arguments.skip, arguments.count)
        except ValueError as error:
            raise SystemExit(f"tx_levels: {name}: {error}")
        print(f"{name}_mean = {mean:.9g}")
        print(f"{name}_middle = {level:.9g}")
        print(f"{name}_residual = {residual:.6g}")
        for stream, step in steps.items():
            print(f"{name}_step_{stream} = {step:.9g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
