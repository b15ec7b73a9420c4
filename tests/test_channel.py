# Channel model and ladder tests

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.ndimage import gaussian_filter1d

from model import channel, ladder

ROOT = Path(__file__).resolve().parent.parent
PULSE_WIDTH = 62.5e-12
PULSE_EDGE = 10e-12

# Agreement of the ladder with the model
AC_DB_TO_12G = 0.5
AC_DB_TO_16G = 1.0
AC_DELAY_PS = 1.5
PULSE_TIME_PS = 1.0
PULSE_HEIGHT = 0.03
PULSE_SHAPE = 0.05
SMOOTHING = 5e-12
ANGLE_DEG = 0.01
IMPEDANCE_MATCH = 0.05


def ngspice(folder, name, body):
    """Run a deck in batch and return its log; a missing simulator, an error or a missing end mark fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    problems = [line for line in log.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
                or re.search(r"timestep too small|simulation\(s\) aborted", line, re.IGNORECASE)]
    assert not problems, f"ngspice failed on {deck}: {problems[0]}"
    assert re.search(r"^bench done$", log, re.MULTILINE), f"ngspice did not finish {deck}"
    return log


def loaded_channel(sources):
    """Channel with pads, 70 ohm TX terminations, rx_termnet and 70 ohm ends on the other lines."""
    lines = [".param rscale=1 cscale=1 wirex=1",
             f'.include "{ROOT / "channel" / "channel.sp"}"']
    for cell in ("term70", "pad_esd", "rx_termnet"):
        lines.append(f'.include "{ROOT / "cells" / (cell + ".sp")}"')
    lines.append("Vdd vdd 0 0.7")
    lines.append("Xch " + " ".join(ladder.TX_PORTS + ladder.RX_PORTS) + " 0 channel")
    for port in ladder.TX_PORTS + ladder.RX_PORTS:
        lines.append(f"Xpad_{port} {port} vdd 0 pad_esd")
    for port in ladder.TX_PORTS + ladder.RX_PORTS[4:]:
        lines.append(f"Xterm_{port} {port} vdd 0 term70")
    lines.append("Xnet r1 r2 r3 r4 vdd 0 rx_termnet")
    lines.extend(sources)
    return "\n".join(lines)


def read_table(path, columns, width=2):
    """Rows of a wrdata file, width numbers per vector; a short or garbled file fails."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != width * columns or data.shape[0] < 10:
        raise ValueError(f"{path} holds {data.shape}, expected {width * columns} columns")
    return data


def decode(h):
    """Per-mode transfer S.H.T from H[f, j, i] of the bundle."""
    return np.einsum("jk,fji,ik->fk", channel.T, h[:, :4, :4], channel.T) / 4


def trapezoid_spectrum(freqs, start):
    """Spectrum of a unit pulse with 10 ps edges, 62.5 ps between 50 % points, rising at start."""
    centre = start + PULSE_EDGE + (PULSE_WIDTH - PULSE_EDGE) / 2
    return (PULSE_WIDTH * np.sinc(freqs * PULSE_WIDTH) * np.sinc(freqs * PULSE_EDGE)
            * np.exp(-2j * np.pi * freqs * centre))


def alignment(time, wave, reference, reach=10e-12, step=0.05e-12):
    """Lag of wave behind reference (cross-correlation) and the worst difference once aligned."""
    fine = np.arange(time[0] + reach, time[-1] - reach, step)
    lags = np.arange(-reach, reach + step / 2, step)
    target = np.interp(fine, time, reference)
    scores = [np.dot(np.interp(fine + lag, time, wave), target) for lag in lags]
    lag = lags[int(np.argmax(scores))]
    difference = np.abs(np.interp(fine + lag, time, wave) - target).max()
    return lag, difference


# Model checks

def test_modes_meet_the_plan():
    print("checking modal loss, spread and echo")
    rows = channel.mode_table()
    assert abs(np.mean([row["loss"] for row in rows]) - 4.0) < 0.1
    assert rows[2]["loss"] == max(row["loss"] for row in rows)
    assert channel.pulse_spread() <= 4e-12
    for freq in (4e9, 8e9, 16e9):
        assert channel.delay_spread(freq) <= 4e-12
    for rscale in (0.8, 1.0, 1.2):
        assert np.all(np.abs(channel.echo_share(rscale, "modal")) <= 0.05)
    assert np.abs(channel.echo_share(0.8, "diagonal70")).max() > 0.10


def test_eigenvectors_are_the_code():
    print(f"checking eig(ZY) against T, bound {ANGLE_DEG} deg")
    assert channel.eigen_angle() < ANGLE_DEG

    # break the square: the measure must see it
    series, shunt = channel.per_unit([channel.F_REFERENCE])
    series, shunt = series[0, :4, :4].copy(), shunt[0, :4, :4].copy()
    bump = 0.05 * series[0, 1].imag
    series[0, 1] += 1j * bump
    series[1, 0] += 1j * bump
    assert channel.eigen_angle(series, shunt) > 1.0


def test_network_is_reciprocal_and_passive():
    print("checking the channel's S-parameters")
    network = channel.network(np.linspace(0.1e9, 20e9, 9))
    assert network.s.shape == (9, 18, 18)
    assert np.allclose(network.s, np.swapaxes(network.s, 1, 2), atol=1e-9)
    assert np.linalg.svd(network.s, compute_uv=False).max() <= 1 + 1e-9
    through = np.abs(network.s[:, 9, 0])
    assert through[0] > through[-1] > 0.1


def test_echo_share_known_answer():
    print("checking the echo share on a known mismatch")
    share = channel.echo_share(1.0, "diagonal70", impedances=np.array([140.0, 70.0, 35.0, 70.0]))
    assert share[0] == pytest.approx((1 / 9) * (8 / 9))
    assert share[1] == pytest.approx(0.0)
    assert share[2] == pytest.approx((1 / 9) * (8 / 9))


def test_peak_distortion_picks_worst_phase():
    print("checking peak distortion in both phase orders")
    pulse = np.zeros((16, 1))
    pulse[1], pulse[9] = 1.0, -0.5
    pulse[4] = 0.2
    assert channel.peak_distortion(pulse, 8)[0] == pytest.approx(1.5)
    pulse[4], pulse[1], pulse[9] = 2.0, 0.0, 0.0
    assert channel.peak_distortion(pulse, 8)[0] == pytest.approx(2.0)


def test_pulse_response_of_a_wire():
    print("checking the pulse of a flat transfer")
    freqs = np.arange(0, 64e9 + 1, 50e6)
    time, wave = channel.pulse_response(np.ones_like(freqs), freqs)
    inside = (time > 10e-12) & (time < 52e-12)
    assert np.allclose(wave[inside], 1.0, atol=0.1)
    assert np.abs(wave[time > 80e-12]).max() < 0.1
    assert wave.sum() * (time[1] - time[0]) == pytest.approx(PULSE_WIDTH, rel=0.01)


def test_table_rejects_garbled_input(tmp_path):
    print("checking that a garbled table fails")
    path = tmp_path / "bad.txt"
    path.write_text("1.0 2.0\nthree\n")
    with pytest.raises(ValueError):
        read_table(path, 2)


# Generated files

def test_ladder_file_is_current():
    print("regenerating the ladder")
    assert (ROOT / "channel" / "channel.sp").read_text() == ladder.generate()


def test_termnet_matches_modes():
    print(f"checking rx_termnet against each Zk within {IMPEDANCE_MATCH:.0%}")
    text = (ROOT / "cells" / "rx_termnet.sp").read_text()
    ground = re.findall(r"^Rg\d+ l(\d) vss \{([\d.]+)\*rscale\}", text, re.MULTILINE)
    adjacent = re.findall(r"^Ra(\d)(\d) l\d l\d \{([\d.]+)\*rscale\}", text, re.MULTILINE)
    assert sorted(line for line, _ in ground) == ["1", "2", "3", "4"]
    assert sorted(a + b for a, b, _ in adjacent) == ["12", "23", "34", "41"]
    assert len({value for _, value in ground}) == 1 and len({value for _, _, value in adjacent}) == 1
    values = dict(ground=float(ground[0][1]), adjacent=float(adjacent[0][2]), diagonal=None)
    realised = channel.realised_impedances(values)
    wanted = channel.modal_impedances()
    for mode, got, want in zip(channel.MODES, realised, wanted):
        print(f"  {mode}: network {got:.1f} ohm, mode {want:.1f} ohm")
    assert np.all(np.abs(realised / wanted - 1) <= IMPEDANCE_MATCH)


# Ladder against the model

def test_ladder_ac_matches_model(tmp_path):
    print("running the ladder AC")
    names = ["i1", "i2", "i3", "i4", "ic"]
    ports = ["t1", "t2", "t3", "t4", "tc"]
    sources = [f"{name} 0 {port} dc 0 ac 0" for name, port in zip(names, ports)]
    control = [".control", "set num_threads=1"]
    for name in names:
        control += [f"alter @{other}[acmag]={1 if other == name else 0}" for other in names]
        control += ["ac lin 321 0.05G 16.05G", f"wrdata ac_{name}.txt v(r1) v(r2) v(r3) v(r4) v(rc)"]
    control += ["echo bench done", ".endc"]
    ngspice(tmp_path, "ladder_ac", loaded_channel(sources + control))

    tables = [read_table(tmp_path / f"ac_{name}.txt", 5, width=3) for name in names]
    freqs = tables[0][:, 0]
    h_ladder = np.stack([table[:, 1::3] + 1j * table[:, 2::3] for table in tables], axis=2)

    print("comparing with the model")
    h_model = channel.transfer(freqs, stub=ladder.STUB)[:, :5, :5]
    ladder_modes = np.column_stack([decode(h_ladder), h_ladder[:, 4, 4]])
    model_modes = np.column_stack([decode(h_model), h_model[:, 4, 4]])
    ratio = ladder_modes / model_modes
    error_db = 20 * np.log10(np.abs(ratio))
    error_ps = -np.angle(ratio) / (2 * np.pi * freqs[:, None]) * 1e12
    low = freqs <= 12.05e9
    band = (freqs >= 1e9) & low
    for k, name in enumerate(list(channel.MODES) + ["clock"]):
        print(f"  {name}: {np.abs(error_db[low, k]).max():.2f} dB to 12 GHz,"
              f" {np.abs(error_db[:, k]).max():.2f} dB to 16 GHz, {np.abs(error_ps[band, k]).max():.2f} ps")
    assert np.abs(error_db[low]).max() <= AC_DB_TO_12G
    assert np.abs(error_db).max() <= AC_DB_TO_16G
    assert np.abs(error_ps[band]).max() <= AC_DELAY_PS


def test_ladder_pulse_matches_model(tmp_path):
    print("running the ladder pulse")
    starts = [0.1e-9, 0.7e-9, 1.3e-9, 1.9e-9, 2.5e-9]
    drive = np.zeros((5, 5))
    drive[:4, :4] = channel.T * 1e-3
    drive[4, 4] = 1e-3
    sources = []
    for slot, start in enumerate(starts):
        for line, port in enumerate(["t1", "t2", "t3", "t4", "tc"]):
            if drive[line, slot]:
                sources.append(f"i{slot}_{line} 0 {port} dc 0 pulse(0 {drive[line, slot]:g} {start:g} "
                               f"{PULSE_EDGE:g} {PULSE_EDGE:g} {PULSE_WIDTH - PULSE_EDGE:g} 1)")
    control = [".control", "set num_threads=1", "tran 1p 3.2n 0 1p",
               "wrdata pulse.txt v(r1) v(r2) v(r3) v(r4) v(rc)", "echo bench done", ".endc"]
    ngspice(tmp_path, "ladder_pulse", loaded_channel(sources + control))
    data = read_table(tmp_path / "pulse.txt", 5)
    time = data[:, 0]
    volts = data[:, 1::2]

    # model response to the same five sources
    print("computing the model response")
    window = 8e-9
    step = 0.25e-12
    count = int(round(window / step))
    freqs = np.fft.rfftfreq(count, step)
    used = freqs <= 100e9
    probe = freqs[used].copy()
    probe[0] = 1e3
    h = channel.transfer(probe, stub=ladder.STUB)[:, :5, :5]
    stimulus = np.zeros((used.sum(), 5), dtype=complex)
    for slot, start in enumerate(starts):
        stimulus += trapezoid_spectrum(probe, start)[:, None] * drive[:, slot][None, :]
    spectrum = np.zeros((len(freqs), 5), dtype=complex)
    spectrum[used] = np.einsum("fji,fi->fj", h, stimulus)
    model_time = np.arange(count) * step
    model_volts = np.fft.irfft(spectrum, n=count, axis=0) / step

    # Smooth both by a Gaussian of about 26 GHz bandwidth before comparing them. The ladder's sections ring
    # near their 80 GHz cutoff on the 10 ps edges, far above anything the receiver passes.
    def outputs(times, wave):
        uniform = np.column_stack([np.interp(model_time, times, column) for column in wave.T])
        decoded = np.column_stack([uniform[:, :4] @ channel.T, uniform[:, 4]])
        return gaussian_filter1d(decoded, SMOOTHING / step, axis=0)

    ladder_out = outputs(time, volts)
    model_out = outputs(model_time, model_volts)
    time = model_time
    for slot, name in enumerate(list(channel.MODES) + ["clock"]):
        inside = (time > starts[slot]) & (time < starts[slot] + 0.6e-9)
        v_ladder = ladder_out[inside, slot][np.argmax(np.abs(ladder_out[inside, slot]))]
        v_model = model_out[inside, slot][np.argmax(np.abs(model_out[inside, slot]))]
        lag, difference = alignment(time[inside], ladder_out[inside, slot], model_out[inside, slot])
        shape = difference / abs(v_model)
        print(f"  {name}: peak {v_ladder * 1e3:.2f} mV against {v_model * 1e3:.2f} mV,"
              f" lag {lag * 1e12:+.2f} ps, worst difference {shape:.1%} of the peak")
        assert abs(lag) <= PULSE_TIME_PS * 1e-12
        assert abs(v_ladder / v_model - 1) <= PULSE_HEIGHT
        assert shape <= PULSE_SHAPE
