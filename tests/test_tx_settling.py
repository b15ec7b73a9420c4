"""TX supply settling: period averages, settling time and window change."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))

import tx_settling  # noqa: E402

PERIOD = tx_settling.PERIOD
UI = tx_settling.UI


def uneven_time(stop, seed=3):
    """Strictly increasing steps between 0.1 and 0.9 ps, as ngspice writes them."""
    steps = np.random.default_rng(seed).uniform(0.1e-12, 0.9e-12, int(stop / 0.3e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def settling_current(time, final, start, excess, tau):
    """Current that steps to final + excess at start and decays to final with tau."""
    after = np.clip(time - start, 0.0, None)
    return final + excess * np.exp(-after / tau) * (time >= start) + excess * (time < start)


def expected_settle(excess, final, tau, tolerance=0.01):
    """Start of the first period after which every period average is within tolerance."""
    n = 0
    while True:
        average = excess * tau / PERIOD * math.exp(-n * PERIOD / tau) * (1 - math.exp(-PERIOD / tau))
        if abs(average) <= tolerance * final:
            return n * PERIOD
        n += 1


def test_period_averages_of_a_ramp_on_uneven_steps():
    print("period averages of a ramp")
    time = uneven_time(2e-9)
    values = 1e-3 + 2e-3 * time / 1e-9
    averages = tx_settling.period_averages(time, values, 100e-12, PERIOD, 10)
    centres = 100e-12 + PERIOD * (np.arange(10) + 0.5)
    assert np.allclose(averages, 1e-3 + 2e-3 * centres / 1e-9, rtol=1e-9)


def test_period_averages_remove_a_tone_at_the_clock():
    print("period averages of a tone at the clock frequency")
    time = uneven_time(3e-9)
    values = 20e-3 + 5e-3 * np.sin(2 * np.pi * time / PERIOD + 0.3)
    averages = tx_settling.period_averages(time, values, 37e-12, PERIOD, 20)
    assert np.allclose(averages, 20e-3, atol=2e-6)


def test_period_averages_reject_bad_input():
    print("period averages reject bad input")
    time = uneven_time(1e-9)
    values = np.ones_like(time)
    with pytest.raises(ValueError):
        tx_settling.period_averages(time, values, 0.0, PERIOD, 9)
    bad = values.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        tx_settling.period_averages(time, bad, 0.0, PERIOD, 4)
    with pytest.raises(ValueError):
        tx_settling.period_averages(time[::-1], values, 0.0, PERIOD, 4)
    with pytest.raises(ValueError):
        tx_settling.period_averages(time, values[:-1], 0.0, PERIOD, 4)


@pytest.mark.parametrize("excess", [3e-3, -3e-3])
def test_settle_time_of_an_exponential_from_either_side(excess):
    print(f"settling of a {excess * 1e3:+.0f} mA step")
    start, final, tau = 200e-12, 22e-3, 0.6e-9
    time = uneven_time(start + 200 * UI)
    values = settling_current(time, final, start, excess, tau)
    averages = tx_settling.period_averages(time, values, start, PERIOD, 96)
    figures = tx_settling.settling(averages, PERIOD, 32, 64, 0.01)
    expected = expected_settle(excess, final, tau)
    assert figures["final"] == pytest.approx(final, rel=2e-4)
    assert figures["settle"] == pytest.approx(expected, abs=1e-15)
    assert expected > 4 * PERIOD


def test_settle_time_follows_the_time_constant():
    print("settling time doubles roughly with the time constant")
    start, final = 200e-12, 22e-3
    time = uneven_time(start + 200 * UI)
    settles = []
    for tau in (0.4e-9, 0.8e-9):
        values = settling_current(time, final, start, 4e-3, tau)
        averages = tx_settling.period_averages(time, values, start, PERIOD, 96)
        settles.append(tx_settling.settling(averages, PERIOD, 32, 64, 0.01)["settle"])
    assert settles[1] / settles[0] == pytest.approx(2.0, rel=0.12)


def test_settle_time_is_zero_for_a_steady_current():
    print("steady current settles at once")
    averages = np.full(96, 22e-3)
    figures = tx_settling.settling(averages, PERIOD, 32, 64, 0.01)
    assert figures["settle"] == 0.0
    assert figures["change"] == pytest.approx(0.0, abs=1e-12)


def test_late_excursion_sets_the_settling_time():
    print("a late excursion inside the window counts")
    averages = np.full(96, 22e-3)
    averages[3] = 25e-3
    averages[50] = 22.5e-3
    figures = tx_settling.settling(averages, PERIOD, 32, 64, 0.01)
    assert figures["settle"] == pytest.approx(51 * PERIOD)


@pytest.mark.parametrize("drift", [0.02, -0.02])
def test_window_change_keeps_its_sign(drift):
    print(f"window change of a {drift:+.0%} drift")
    final = 22e-3
    index = np.arange(96)
    averages = final * (1 + drift * (index - 32 - 31.5) / 64)
    figures = tx_settling.settling(averages, PERIOD, 32, 64, 0.01)
    assert figures["change"] == pytest.approx(drift, rel=1e-6)
    assert figures["final"] == pytest.approx(final, rel=1e-9)


def test_window_must_fit_the_record():
    print("a window past the record fails")
    with pytest.raises(ValueError):
        tx_settling.settling(np.full(90, 22e-3), PERIOD, 32, 64, 0.01)
    with pytest.raises(ValueError):
        tx_settling.settling(np.zeros(96), PERIOD, 32, 64, 0.01)


def write_waves(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_main_prints_figures(tmp_path, capsys):
    print("whole run on a written file")
    start = 200e-12
    time = uneven_time(start + 200 * UI)
    supply = settling_current(time, 24e-3, start, -3e-3, 0.5e-9)
    static = np.full_like(time, 22.3e-3)
    path = tmp_path / "currents.txt"
    write_waves(path, time, {"supply": supply, "static": static})
    tx_settling.main([str(path), "--start", str(start), "--vdd", "0.7",
                      "--current", "supply=supply", "--current", "static=static"])
    printed = capsys.readouterr().out
    figures = {}
    for line in printed.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    assert figures["supply_ma"] == pytest.approx(24.0, rel=1e-3)
    assert figures["supply_mw"] == pytest.approx(16.8, rel=1e-3)
    assert figures["supply_settle_ui"] == pytest.approx(expected_settle(-3e-3, 24e-3, 0.5e-9) / UI)
    assert figures["static_settle_ui"] == 0.0
    assert figures["static_mw"] == pytest.approx(22.3 * 0.7, rel=1e-6)


def test_main_fails_on_a_missing_vector(tmp_path):
    print("a missing vector fails")
    time = uneven_time(20e-9)
    path = tmp_path / "currents.txt"
    write_waves(path, time, {"supply": np.full_like(time, 22e-3)})
    with pytest.raises(SystemExit):
        tx_settling.main([str(path), "--start", "2e-10", "--vdd", "0.7", "--current", "static=static"])


def test_main_fails_on_a_garbled_file(tmp_path):
    print("a garbled file fails")
    path = tmp_path / "currents.txt"
    path.write_text("time supply\n1e-12 0.02\n2e-12 abc\n")
    with pytest.raises(ValueError):
        tx_settling.main([str(path), "--start", "0", "--vdd", "0.7", "--current", "supply=supply"])
    path.write_text("")
    with pytest.raises(ValueError):
        tx_settling.main([str(path), "--start", "0", "--vdd", "0.7", "--current", "supply=supply"])


def test_main_fails_on_a_short_record(tmp_path):
    print("a record shorter than the window fails")
    start = 200e-12
    time = uneven_time(start + 150 * UI)
    path = tmp_path / "currents.txt"
    write_waves(path, time, {"supply": np.full_like(time, 22e-3)})
    with pytest.raises(ValueError):
        tx_settling.main([str(path), "--start", str(start), "--vdd", "0.7", "--current", "supply=supply"])
