# Lane measurement tests

import numpy as np
import pytest

from model import measure

UI = 62.5e-12
A = 0.050


def nrz(bits, levels, crossings, edge, t_start, t_stop, step=0.25e-12):
    """Piecewise-linear NRZ: level k holds between transitions k and k+1.

    Transition k runs linearly from levels[k-1] to levels[k] over `edge`,
    centred on crossings[k].
    """
    points_t = [t_start]
    points_v = [levels[0]]
    for k in range(1, len(bits)):
        points_t += [crossings[k] - edge / 2, crossings[k] + edge / 2]
        points_v += [levels[k - 1], levels[k]]
    points_t.append(t_stop)
    points_v.append(levels[-1])
    time = np.arange(t_start, t_stop, step)
    return time, np.interp(time, points_t, points_v)


def signs(bits):
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


# PRBS7

def test_prbs7_recurrence_and_period():
    print("checking the PRBS7 recurrence and period")
    bits = measure.prbs7(0x7F, 3 * 127)
    assert list(bits[:14]) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    n = np.arange(7, bits.size)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    windows = {tuple(np.roll(bits[:127], -k)[:7]) for k in range(127)}
    assert len(windows) == 127


def test_prbs7_streams_are_distinct_phases():
    print("checking four PRBS7 phases")
    streams = measure.prbs7_streams(127)
    base = measure.prbs7(0x7F, 254)
    for k, offset in enumerate([0, 31, 63, 95]):
        assert np.array_equal(streams[k], base[offset:offset + 127])
    assert len({tuple(row) for row in streams}) == 4


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        measure.prbs7(seed, 10)


# Bit comparison

@pytest.mark.parametrize("shift", [2, 5])
def test_compare_bits_finds_latency_and_counts_errors(shift):
    print(f"comparing a stream delayed by {shift} bits with two errors")
    sent = measure.prbs7(0x55, 254)
    received = np.concatenate([np.ones(shift, dtype=np.uint8), sent[:-shift]])
    received[40] ^= 1
    received[200] ^= 1
    check = measure.compare_bits(sent, received, max_latency=8)
    assert check.latency == shift
    assert check.errors == 2
    assert check.compared == 254 - shift


def test_compare_bits_ranks_latencies_by_error_rate():
    print("ranking latencies by error rate, not by error count")
    sent = measure.prbs7(0x7F, 24)
    received = np.array([0, 1, 1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1])
    check = measure.compare_bits(sent, received, max_latency=12)
    assert (check.errors, check.compared, check.latency) == (5, 21, 3)


def test_compare_bits_reports_an_inverted_stream():
    print("comparing an inverted stream")
    sent = measure.prbs7(0x7F, 254)
    check = measure.compare_bits(sent, 1 - sent, max_latency=10)
    assert check.errors >= 0.4 * check.compared


def test_compare_bits_clean_stream():
    sent = measure.prbs7(0x7F, 127)
    check = measure.compare_bits(sent, sent.copy(), max_latency=4)
    assert (check.errors, check.compared, check.latency) == (0, 127, 0)


@pytest.mark.parametrize(
    "received, max_latency",
    [
        (np.zeros(126, dtype=np.uint8), 4),
        (np.array([], dtype=np.uint8), 4),
        (np.full(127, 2), 4),
        (np.full(127, 0.5), 4),
        (np.full(127, np.nan), 4),
        (np.zeros(127, dtype=np.uint8), 64),
        (np.zeros(127, dtype=np.uint8), -1),
    ],
)
def test_compare_bits_rejects_bad_input(received, max_latency):
    sent = measure.prbs7(0x7F, 127)
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received, max_latency)


# Eye

def isi_waveform(bits, cursor, post, edge, t0):
    a = signs(bits)
    levels = cursor * a + post * np.concatenate([[-1.0], a[:-1]])
    crossings = t0 + np.arange(len(bits)) * UI
    return nrz(bits, levels, crossings, edge, t0 - 2 * UI, t0 + (len(bits) + 2) * UI)


def test_eye_height_and_width_with_isi():
    print("measuring an NRZ eye with a known post-cursor")
    bits = measure.prbs7(0x7F, 127)
    post, edge, t0 = 0.015, 30e-12, 200e-12
    time, volts = isi_waveform(bits, A, post, edge, t0)
    result = measure.eye(time, volts, bits, UI, t0, 0.5)
    assert result.height == pytest.approx(2 * (A - post), abs=1e-6)
    assert result.width == pytest.approx(1 - edge * post / (2 * A) / UI, abs=2e-3)
    assert result.best_height == pytest.approx(2 * (A - post), abs=1e-6)


def test_eye_of_inverted_waveform_is_closed():
    print("measuring an inverted eye")
    bits = measure.prbs7(0x7F, 127)
    post, t0 = 0.015, 200e-12
    time, volts = isi_waveform(bits, A, post, 30e-12, t0)
    result = measure.eye(time, -volts, bits, UI, t0, 0.5)
    assert result.height == pytest.approx(-2 * (A + post), abs=1e-6)
    assert result.width == 0.0


def test_eye_width_with_crossing_jitter():
    print("measuring an eye whose crossings carry known offsets")
    bits = measure.prbs7(0x7F, 127)
    t0 = 200e-12
    offsets = np.array([-4e-12, 2e-12, 5e-12, -1e-12])[np.arange(127) % 4]
    crossings = t0 + np.arange(127) * UI + offsets
    time, volts = nrz(bits, A * signs(bits), crossings, 20e-12, 0.0, t0 + 130 * UI)
    transitions = np.flatnonzero(np.diff(bits)) + 1
    spread = offsets[transitions].max() - offsets[transitions].min()
    assert spread == pytest.approx(9e-12)
    result = measure.eye(time, volts, bits, UI, t0, 0.5)
    assert result.width == pytest.approx(1 - spread / UI, abs=2e-3)
    assert result.height == pytest.approx(2 * A, abs=1e-6)


@pytest.mark.parametrize("shift", [10e-12, -10e-12])
def test_eye_phase_follows_the_data(shift):
    print(f"measuring a triangular eye with the window moved by {shift * 1e12:+.0f} ps")
    bits = measure.prbs7(0x7F, 127)
    t0 = 200e-12
    time, volts = nrz(bits, A * signs(bits), t0 + np.arange(127) * UI, UI, 0.0, t0 + 130 * UI)
    centred = measure.eye(time, volts, bits, UI, t0, 0.5)
    assert centred.best_phase == pytest.approx(0.5, abs=0.01)
    assert centred.height == pytest.approx(2 * A, abs=1e-6)
    moved = measure.eye(time, volts, bits, UI, t0 + shift, 0.5)
    assert moved.best_phase == pytest.approx(0.5 - shift / UI, abs=0.01)
    assert moved.width == pytest.approx(1 - abs(shift) / UI, abs=2e-3)
    assert moved.height == pytest.approx(2 * A * (1 - 2 * abs(shift) / UI), abs=1e-4)


def test_eye_rejects_bad_input():
    bits = measure.prbs7(0x7F, 20)
    time = np.arange(0, 25 * UI, 1e-12)
    volts = np.sin(time / UI)
    with pytest.raises(ValueError):
        measure.eye(time, volts[:-1], bits, UI, 0.0, 0.5)
    with pytest.raises(ValueError):
        measure.eye(time, np.where(time > 5 * UI, np.nan, volts), bits, UI, 0.0, 0.5)
    with pytest.raises(ValueError):
        measure.eye(time, volts, bits, UI, 10 * UI, 0.5)
    with pytest.raises(ValueError):
        measure.eye(time, volts, np.full(20, 2), UI, 0.0, 0.5)
    with pytest.raises(ValueError):
        measure.eye(time, volts, np.ones(20, dtype=int), UI, 0.0, 0.5)
    with pytest.raises(ValueError):
        measure.eye([], [], bits, UI, 0.0, 0.5)
    with pytest.raises(ValueError):
        measure.eye(time, volts, bits, UI, 0.0, 1.5)


# Worst over bits

def make_eye(height, width):
    return measure.Eye(height=height, width=width, best_phase=0.5, best_height=height, sample_phase=0.5)


def test_worst_picks_in_both_orders():
    print("picking the worst of unequal eyes in both orders")
    first, second = make_eye(0.030, 0.40), make_eye(0.010, 0.60)
    assert measure.worst([first, second], "height") == (1, 0.010)
    assert measure.worst([second, first], "height") == (0, 0.010)
    assert measure.worst([first, second], "width") == (0, 0.40)
    assert measure.worst([second, first], "width") == (1, 0.40)
    summary = measure.worst_eye([first, second])
    assert summary == {"height": 0.010, "height_bit": 1, "width": 0.40, "width_bit": 0}
    assert measure.worst([-0.002, 0.004]) == (0, -0.002)
    assert measure.worst([0.004, -0.002]) == (1, -0.002)


def test_worst_rejects_empty_or_nan():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([0.01, float("nan")])


# Energy

def test_energy_per_bit_constant_and_ramp():
    print("integrating supply energy")
    time = np.linspace(0.0, 1e-9, 1001)
    constant = measure.energy_per_bit(time, np.full(time.size, 10e-3), 0.7, 16)
    assert constant == pytest.approx(0.7 * 10e-3 * 1e-9 / 16, rel=1e-9)
    ramp = measure.energy_per_bit(time, 10e-3 * time / 1e-9, 0.7, 16)
    assert ramp == pytest.approx(0.5 * 0.7 * 10e-3 * 1e-9 / 16, rel=1e-6)


def test_energy_per_bit_sign_and_supplies():
    print("checking the supply current sign")
    time = np.linspace(0.0, 1e-9, 101)
    drawn = np.vstack([np.full(time.size, 10e-3), np.full(time.size, 2e-3)])
    both = measure.energy_per_bit(time, drawn, [0.7, 0.35], 4)
    assert both == pytest.approx((0.7 * 10e-3 + 0.35 * 2e-3) * 1e-9 / 4, rel=1e-9)
    ngspice_current = -drawn[0]
    assert measure.energy_per_bit(time, ngspice_current, 0.7, 4) < 0
    assert measure.energy_per_bit(time, -ngspice_current, 0.7, 4) > 0
    waveform = np.vstack([np.full(time.size, 0.7), np.full(time.size, 0.35)])
    assert measure.energy_per_bit(time, drawn, waveform, 4) == pytest.approx(both, rel=1e-12)


def test_energy_per_bit_rejects_bad_input():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, np.ones(10), 0.7, 4)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, np.full(11, np.nan), 0.7, 4)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, np.ones(11), 0.7, 0)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, np.ones((2, 11)), [0.7], 4)
    with pytest.raises(ValueError):
        measure.energy_per_bit([], [], 0.7, 4)


# Eye opening factor

def test_eof_known_levels():
    print("computing the eye opening factor of known levels")
    ones = [0.11, 0.09]
    zeros = [-0.12, -0.08]
    assert measure.eof(ones, zeros) == pytest.approx((0.2 - 0.01 - 0.02) / 0.2)
    assert measure.eof([0.1, 0.1], [-0.1, -0.1]) == pytest.approx(1.0)


def test_eof_rejects_swapped_or_bad_levels():
    with pytest.raises(ValueError):
        measure.eof([-0.1, -0.09], [0.1, 0.11])
    with pytest.raises(ValueError):
        measure.eof([0.1], [-0.1, -0.1])
    with pytest.raises(ValueError):
        measure.eof([0.1, np.nan], [-0.1, -0.1])
    with pytest.raises(ValueError):
        measure.eof([], [])


# ngspice wrdata

PLAIN = """\
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n\
 4.00000000e-15  4.00000000e-04  4.00000000e-15  1.59362550e-06 \n\
 8.00000000e-15  8.00000000e-04  8.00000000e-15  4.77452739e-06 \n"""

NAMED = " time            v(a)            time            v(b)           \n" + PLAIN

SINGLE = """\
 time            v(a)            v(b)           \n\
 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n\
 4.00000000e-15  4.00000000e-04  1.59362550e-06 \n"""


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_read_wrdata_plain_and_named(tmp_path):
    print("reading wrdata files")
    scale, vectors = measure.read_wrdata(write(tmp_path, PLAIN), names=["a", "b"])
    assert scale.tolist() == [0.0, 4e-15, 8e-15]
    assert vectors["a"][2] == pytest.approx(8e-4)
    assert vectors["b"][1] == pytest.approx(1.5936255e-6)
    scale, vectors = measure.read_wrdata(write(tmp_path, NAMED))
    assert list(vectors) == ["v(a)", "v(b)"]
    assert vectors["v(a)"][1] == pytest.approx(4e-4)
    scale, vectors = measure.read_wrdata(write(tmp_path, SINGLE))
    assert list(vectors) == ["v(a)", "v(b)"]
    assert vectors["v(b)"][1] == pytest.approx(1.5936255e-6)
    bare = SINGLE.split("\n", 1)[1]
    scale, vectors = measure.read_wrdata(write(tmp_path, bare), names=["a", "b"], single_scale=True)
    assert vectors["a"][1] == pytest.approx(4e-4)


@pytest.mark.parametrize(
    "text, names",
    [
        ("", None),
        (" time v(a)\n", None),
        (PLAIN.replace("8.00000000e-04", "8.0000OOOOe-04"), None),
        (PLAIN.replace("8.00000000e-04", "nan"), None),
        (PLAIN + " 1.2e-14 1.2e-03 1.2e-14\n", None),
        (PLAIN.replace(" 4.00000000e-15  1.59362550e-06", " 5.00000000e-15  1.59362550e-06"), None),
        (" 0.0 1.0 2.0\n 1.0 1.0 2.0\n", None),
        (PLAIN, ["a", "b", "c"]),
        (" time v(a) v(b)\n 0.0 1.0\n", None),
    ],
)
def test_read_wrdata_rejects_garbled(tmp_path, text, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, text), names=names)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_eye_centre_is_the_middle_of_the_open_run():
    # a flat-topped eye open from 0.2 to 0.9 UI: the centre is 0.55, whatever phase the height peaks at
    time = np.arange(0, 40 * UI, 0.25e-12)
    bits = np.tile([1, 0], 20)
    phase = np.mod(time / UI, 1.0)
    level = np.where(bits[np.minimum((time // UI).astype(int), bits.size - 1)] == 1, 1.0, -1.0)
    volts = np.where((phase > 0.2) & (phase < 0.9), level, -level)
    found = measure.eye(time, volts, bits[:38], UI, 0.0, 0.5)
    assert found.width == pytest.approx(0.7, abs=0.02)
    assert found.centre_phase == pytest.approx(0.55, abs=0.02)

    # the same eye shifted later by 0.1 UI moves its centre the same way
    shifted = np.interp(time - 0.1 * UI, time, volts)
    moved = measure.eye(time, shifted, bits[:38], UI, 0.0, 0.5)
    assert moved.centre_phase == pytest.approx(0.65, abs=0.02)
