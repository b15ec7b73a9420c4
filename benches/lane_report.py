#!/usr/bin/env python3
"""Lane stimulus and lane figures."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
BITS = 4
# The decoded bits start at different points of one PRBS7, and the training
# stream and aggressors take their own seeds.
TRAIN_SEED = 0x35
AGGRESSOR_SEEDS = (0x11, 0x2A, 0x4C, 0x63)


def stimulus(arguments):
    count = arguments.bits
    if count % 2:
        raise SystemExit("stimulus: the bit count must be even (pairs feed the half-rate muxes)")
    streams = {f"bit{k}": bits for k, bits in enumerate(measure.prbs7_streams(count, BITS))}
    streams["train"] = measure.prbs7(TRAIN_SEED, count)
    for index, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        streams[f"aggressor{index}"] = measure.prbs7(seed, count)
    with open(arguments.out, "w") as handle:
        for name, bits in streams.items():
            handle.write(f"{name}: {' '.join(str(int(b)) for b in bits)}\n")
    print(f"stimulus: {len(streams)} streams of {count} bits in {arguments.out}")


def read_stimulus(path):
    streams = {}
    for line in Path(path).read_text().splitlines():
        name, _, bits = line.partition(":")
        streams[name.strip()] = np.array([int(b) for b in bits.split()], dtype=np.uint8)
    for k in range(BITS):
        if f"bit{k}" not in streams:
            raise ValueError(f"{path} has no stream bit{k}")
    return streams


def time_average(time, values):
    """Mean over time of a waveform on ngspice's uneven time steps."""
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def supply_drift(time, current, start, period=PERIOD):
    """Straight-line fit to a supply current's mean over each whole period from start on.

    Returns the fitted current at the first and the last period's centre. A fit over every
    period, rather than the ends alone, keeps the data pattern's switching current out of it.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    count = int(np.floor((time[-1] - start) / period))
    if count < 4:
        raise ValueError(f"only {count} whole periods after {start * 1e9:.3f} ns for the supply drift")
    edges = start + period * np.arange(count + 1)
    fine = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    values = np.interp(fine, time, current)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(fine))])
    means = np.diff(np.interp(edges, fine, charge)) / period
    centres = 0.5 * (edges[1:] + edges[:-1])
    slope, offset = np.polyfit(centres, means, 1)
    return offset + slope * centres[0], offset + slope * centres[-1]


def rising_crossings(time, volts, level):
    """Times at which volts rises through level, interpolated."""
    above = volts >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def slicer_events(time, waves, bit, vdd, aperture):
    """Sampling instants and decisions of a decoded bit's even and odd slicers, in time order."""
    events = []
    for clock, half in (("v(xrx.ck)", "e"), ("v(xrx.ckb)", "o")):
        edges = rising_crossings(time, waves[clock], vdd / 2)
        q = waves[f"v(q{bit}{half})"]
        # read each decision just before the same slicer's next evaluation
        for now, following in zip(edges[:-1], edges[1:]):
            decision = np.interp(following - 3e-12, time, q) > vdd / 2
            events.append((now + aperture, int(decision)))
    events.sort()
    instants = np.array([event[0] for event in events])
    decisions = np.array([event[1] for event in events], dtype=np.uint8)
    return instants, decisions


def figures(arguments):
    streams = read_stimulus(arguments.stimulus)
    time, waves = measure.read_wrdata(arguments.waves)
    vdd = arguments.vdd
    aperture = arguments.aperture_ps * 1e-12
    settle = arguments.settle_ns * 1e-9
    launch = arguments.launch_ns * 1e-9
    max_latency = arguments.max_latency

    errors = compared = 0
    eyes, centres, eofs, traces = [], [], [], []
    for bit in range(BITS):
        sent = streams[f"bit{bit}"]
        instants, decisions = slicer_events(time, waves, bit, vdd, aperture)
        keep = (instants >= settle) & (instants <= time[-1] - UI)
        instants, decisions = instants[keep], decisions[keep]
        if instants.size < 2 * max_latency:
            raise ValueError(f"bit {bit}: only {instants.size} decisions after {arguments.settle_ns} ns")

        # the window starts at the bit launched when the first decision is taken, so the
        # latency found is the flight time in bits
        first = int(np.floor((instants[0] - launch) / UI))
        if first < 0 or first + instants.size > sent.size:
            raise ValueError(f"bit {bit}: decisions at {instants[0] * 1e9:.3f} ns fall outside the sent record")
        window = sent[first:first + instants.size]
        check = measure.compare_bits(window, decisions, max_latency)
        errors += check.errors
        compared += check.compared
        print(f"bit {bit}: {check.errors} errors in {check.compared} bits, latency {check.latency}")

        # decoded eye at the slicer input, bit n of the window sampled at instants[n + latency]
        volts = waves[f"v(xrx.dec{bit}p)"] - waves[f"v(xrx.dec{bit}n)"]
        sampled = instants[check.latency:]
        bits = window[:sampled.size]
        start = sampled[0] - 0.5 * UI
        spacing = np.diff(sampled)
        if np.max(np.abs(spacing - UI)) > 0.2 * UI:
            raise ValueError(f"bit {bit}: sampling instants are not one UI apart")
        at_sample = measure.eye(time, volts, bits, UI, start, 0.5)

        # measure the width again with the window centred on the open run, so no edge is cut off
        if np.isfinite(at_sample.centre_phase):
            centres.append((at_sample.centre_phase - 0.5) * UI)
            centred = measure.eye(time, volts, bits, UI, start + centres[-1], 0.5)
        else:
            centred = at_sample
        eyes.append(measure.Eye(at_sample.height, centred.width, at_sample.best_phase,
                                at_sample.best_height, 0.5, at_sample.centre_phase))
        levels = np.interp(sampled[:bits.size], time, volts)
        traces.append((time, volts, sampled[:bits.size]))

        # an eye closed on average has no opening factor
        try:
            eofs.append(measure.eof(levels[bits == 1], levels[bits == 0]))
            opening = f"EOF {eofs[-1]:.3f}"
        except ValueError as error:
            opening = f"no EOF ({error})"
        print(f"bit {bit}: eye {at_sample.height * 1e3:.1f} mV at the sampling instant, "
              f"{centred.width:.3f} UI wide, centre {(at_sample.centre_phase - 0.5) * UI * 1e12:+.1f} ps "
              f"from the sampling instant, {opening}")

    # energy over the compared window
    window = (time >= settle)
    currents = np.vstack([-waves["i(vtx)"][window], -waves["i(vrx)"][window]])
    decoded = int(round((time[window][-1] - time[window][0]) / UI)) * BITS
    energy = measure.energy_per_bit(time[window], currents, vdd, decoded)
    tx_power = time_average(time[window], -waves["i(vtx)"][window]) * vdd
    rx_power = time_average(time[window], -waves["i(vrx)"][window]) * vdd

    worst = measure.worst_eye(eyes)
    print(f"power: tx {tx_power * 1e3:.2f} mW, rx {rx_power * 1e3:.2f} mW")

    # TX current through the compared window, which the energy row reads
    first, last = supply_drift(time, -waves["i(vtx)"], settle)
    mean = tx_power / vdd
    print(f"tx current: {first * 1e3:.2f} mA at the start of the compared window, {last * 1e3:.2f} mA at its end")
    print(f"tx_current_change_pct = {(last - first) / mean * 100:.3f}")
    # with no open eye the clock stays where it is
    if centres:
        print(f"centre_offset_ps = {np.mean(centres) * 1e12:.2f}")
    else:
        print("note: no decoded eye is open, so no centre was found")
        print("centre_offset_ps = 0")
    print(f"ref_v = {time_average(time[window], waves['v(xrx.ref)'][window]):.5f}")
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"eye_height_mv = {worst['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {worst['width']:.4f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    if len(eofs) == BITS:
        print(f"eof = {min(eofs):.4f}")
    if arguments.plot:
        plot_eyes(traces, arguments.plot, arguments.title)


def plot_eyes(traces, path, title):
    """Decoded eyes at the slicer input, two UI around each sampling instant."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, BITS, figsize=(10, 2.8), dpi=90, sharey=True)
    offsets = np.linspace(-UI, UI, 161)
    for bit, (time, volts, instants) in enumerate(traces):
        for instant in instants:
            axes[bit].plot(offsets * 1e12, np.interp(instant + offsets, time, volts) * 1e3,
                           color="tab:blue", linewidth=0.3, alpha=0.4)
        axes[bit].axvline(0, color="0.5", linewidth=0.6)
        axes[bit].axhline(0, color="0.5", linewidth=0.6)
        axes[bit].set_title(f"bit {bit} (t{bit})")
        axes[bit].set_xlabel("ps from sampling")
    axes[0].set_ylabel("slicer input (mV)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    print(f"eyes: {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("stimulus")
    make.add_argument("--bits", type=int, required=True)
    make.add_argument("--out", required=True)
    judge = commands.add_parser("figures")
    judge.add_argument("--waves", required=True)
    judge.add_argument("--stimulus", required=True)
    judge.add_argument("--vdd", type=float, required=True)
    judge.add_argument("--settle-ns", type=float, required=True)
    judge.add_argument("--launch-ns", type=float, required=True)
    judge.add_argument("--aperture-ps", type=float, default=0.0)
    judge.add_argument("--max-latency", type=int, default=24)
    judge.add_argument("--plot", help="write the decoded eyes to this PNG")
    judge.add_argument("--title", default="decoded eyes at the slicer input (schematic)")
    arguments = parser.parse_args()
    # a record that cannot be read ends the run with one line
    try:
        {"stimulus": stimulus, "figures": figures}[arguments.command](arguments)
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"lane_report: {error}")


if __name__ == "__main__":
    main()
