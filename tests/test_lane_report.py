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


def synthetic_lane(path, flip=None, latency=5, amplitude=0.05, supply_ma=(20.0, 10.0)):
    """A waves file and stimulus of a lane whose slicers return the sent bits `latency` UI late."""
    ui = lane_report.UI
    count = 160
    streams = {f"bit{k}": np.roll(np.tile([1, 0, 0, 1, 1, 1, 0, 1], count // 8), 3 * k)[:count] for k in range(4)}
    stimulus = path / "stimulus.txt"
    stimulus.write_text("".join(f"{name}: {' '.join(map(str, bits))}\n" for name, bits in streams.items()))

    # sampling instants every UI, even ones on ck
    time = np.arange(0, (count + 2) * ui, 0.5e-12)
    launch = 125e-12
    delay = launch + latency * ui + 0.5 * ui - 5e-12
    waves = {"v(xrx.ck)": clock(time, delay), "v(xrx.ckb)": clock(time, delay + PERIOD / 2)}
    edges = {"e": lane_report.rising_crossings(time, waves["v(xrx.ck)"], VDD / 2),
             "o": lane_report.rising_crossings(time, waves["v(xrx.ckb)"], VDD / 2)}
    for k in range(4):
        bits = streams[f"bit{k}"]

        # decoded NRZ that is centred on the sampling instants
        index = np.clip(np.floor((time - launch) / ui).astype(int) - latency, 0, count - 1)
        level = np.where(bits[index] == 1, amplitude, -amplitude)
        waves[f"v(xrx.dec{k}p)"] = 0.25 + level / 2
        waves[f"v(xrx.dec{k}n)"] = 0.25 - level / 2

        # each decision is the bit at its instant, valid 20 ps after the edge
        for half, instants in edges.items():
            q = np.zeros_like(time)
            for instant in instants:
                n = int(np.floor((instant - launch) / ui)) - latency
                value = bits[min(max(n, 0), count - 1)]
                if flip is not None and (k, round(n)) == flip:
                    value = 1 - value
                q[time >= instant + 20e-12] = VDD * value
            waves[f"v(q{k}{half})"] = q
    waves["v(xrx.ref)"] = np.full_like(time, 0.11)
    waves["i(vtx)"] = np.full_like(time, -supply_ma[0] * 1e-3)
    waves["i(vrx)"] = np.full_like(time, -supply_ma[1] * 1e-3)

    names = list(waves)
    table = np.column_stack([time] + [waves[name] for name in names])
    wavefile = path / "waves.txt"
    np.savetxt(wavefile, table, header=" ".join(["time"] + names), comments="")
    return wavefile, stimulus


def run_figures(wavefile, stimulus, capsys):
    arguments = type("Arguments", (), dict(waves=str(wavefile), stimulus=str(stimulus), vdd=VDD, settle_ns=2.0,
                                          launch_ns=0.125, aperture_ps=0.0, max_latency=24, plot=None,
                                          title=""))
    lane_report.figures(arguments)
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def test_figures_of_a_clean_lane(tmp_path, capsys):
    values = run_figures(*synthetic_lane(tmp_path), capsys)
    assert values["errors"] == 0
    assert values["bits"] > 4 * 100
    assert values["eye_height_mv"] == pytest.approx(100, abs=1)
    assert values["eye_width_ui"] > 0.95
    # 30 mA at 0.7 V over four bits a UI
    assert values["energy_pj_per_bit"] == pytest.approx(0.030 * VDD * lane_report.UI / 4 * 1e12, rel=0.02)


def test_figures_count_a_flipped_decision(tmp_path, capsys):
    values = run_figures(*synthetic_lane(tmp_path, flip=(2, 80)), capsys)
    assert values["errors"] == 1


def test_figures_fail_on_a_missing_clock(tmp_path, capsys):
    wavefile, stimulus = synthetic_lane(tmp_path)
    text = wavefile.read_text().splitlines()
    header = text[0].split()
    column = header.index("v(xrx.ck)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0.0"
    wavefile.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ValueError):
        run_figures(wavefile, stimulus, capsys)


def test_time_average_weights_uneven_steps():
    # 1 V for the first 9 ns on one step, 0 V for the last 1 ns on ten steps: 0.9 V, not the sample mean
    time = np.concatenate([[0.0, 9e-9], np.linspace(9.0001e-9, 10e-9, 10)])
    values = np.concatenate([[1.0, 1.0], np.zeros(10)])
    assert lane_report.time_average(time, values) == pytest.approx(0.9, abs=0.001)
    assert lane_report.time_average(time, 2 * values) == pytest.approx(1.8, abs=0.002)


def drifting_supply(change, ripple=1e-3, periods=120, seed=3):
    """20 mA that changes by `change` of itself over the window, with a data-like switching ripple."""
    generator = np.random.default_rng(seed)
    start = 2e-9
    time = np.arange(0, start + periods * PERIOD + 1e-12, 0.5e-12)
    ramp = 20e-3 * (1 + change * np.clip((time - start) / (periods * PERIOD), 0, 1))
    pattern = generator.integers(0, 2, time.size // 125 + 2)[(time // (PERIOD / 2)).astype(int)]
    return time, ramp + ripple * pattern, start


@pytest.mark.parametrize("change", [0.02, -0.02, 0.005])
def test_supply_drift_known_ramp(change):
    print(f"checking the supply drift on a {change:+.1%} ramp")
    time, current, start = drifting_supply(change)
    first, last = lane_report.supply_drift(time, current, start)
    mean = current[time >= start].mean()
    assert (last - first) / mean == pytest.approx(change, abs=0.002)


def test_supply_drift_ignores_the_ripple_alone():
    print("checking that a flat supply with a switching ripple shows no drift")
    time, current, start = drifting_supply(0.0, ripple=3e-3)
    first, last = lane_report.supply_drift(time, current, start)
    assert abs(last - first) / current.mean() < 0.005


def test_supply_drift_needs_a_window():
    print("checking that a window of under four periods fails")
    time = np.arange(0, 2.3e-9, 0.5e-12)
    with pytest.raises(ValueError):
        lane_report.supply_drift(time, np.full_like(time, 0.02), 2e-9)
