# Peak-distortion model tests

import numpy as np
import pytest

from model import measure, pda

R = 50.0
DELAY = 200e-12
LINES = 9


def uncoupled(freqs, rscale=1.0, rx="modal", gain=R, pole=None, couplings=()):
    """Nine lines with a pure delay (and an optional pole), plus chosen couplings H[j, i]."""
    freqs = np.asarray(freqs, dtype=float)
    scalar = gain * np.exp(-2j * np.pi * freqs * DELAY)
    if pole is not None:
        scalar = scalar / (1 + 1j * freqs / pole)
    matrix = np.eye(LINES)
    for (row, column), value in couplings:
        matrix[row, column] = value
    return scalar[:, None, None] * matrix[None]


def ramp(t, tau):
    t = np.maximum(t, 0.0)
    return t - tau * (1 - np.exp(-t / tau))


def single_pole_pulse(t, tau, ui=pda.UI, edge=pda.EDGE):
    """Unit trapezoid (50 % points at 0 and ui) through a unit-gain single pole."""
    rise = ramp(t + edge / 2, tau) - ramp(t - edge / 2, tau)
    fall = ramp(t - ui + edge / 2, tau) - ramp(t - ui - edge / 2, tau)
    return (rise - fall) / edge


# Known channels

def test_identity_channel_gives_the_full_eye():
    print("checking an uncoupled delay line")
    responses = pda.pulse_responses(uncoupled, rscale=1.0)
    for bit in range(4):
        eye = pda.peak_distortion(responses, bit)
        assert eye.height == pytest.approx(2 * 4 * R * pda.IU, rel=0.01)
        assert eye.width == pytest.approx(1.0, abs=0.01)
        assert DELAY + 5e-12 <= eye.best_time <= DELAY + pda.UI - 5e-12
        assert eye.crosstalk == pytest.approx(0.0, abs=1e-9)
        assert eye.aggressor == pytest.approx(0.0, abs=1e-9)
        assert eye.clock == pytest.approx(0.0, abs=1e-9)


def test_swing_follows_cell_current_and_rscale():
    print("checking the swing against the cell current")
    doubled = pda.pulse_responses(uncoupled, iu=2 * pda.IU)
    assert pda.peak_distortion(doubled, 0).height == pytest.approx(400e-3, rel=0.01)
    slow = pda.pulse_responses(uncoupled, rscale=0.8)
    assert slow.iu == pytest.approx(pda.IU / 0.8)
    assert pda.peak_distortion(slow, 2).height == pytest.approx(250e-3, rel=0.01)


def test_inverted_channel_closes_the_eye():
    print("checking an inverted channel")

    def inverted(freqs, rscale=1.0, rx="modal"):
        return -uncoupled(freqs)

    responses = pda.pulse_responses(inverted)
    eye = pda.peak_distortion(responses, 1)
    assert eye.height == pytest.approx(-200e-3, rel=0.02)
    assert eye.width == 0.0
    assert eye.width_estimate == 0.0


def test_single_pole_matches_the_analytic_pulse():
    print("checking a single-pole channel against its analytic pulse")
    pole = 8e9
    tau = 1 / (2 * np.pi * pole)

    def transfer(freqs, rscale=1.0, rx="modal"):
        return uncoupled(freqs, pole=pole)

    eye = pda.peak_distortion(pda.pulse_responses(transfer), 3)

    # Evaluate peak distortion directly on the analytic pulse
    step = pda.UI / pda.SAMPLES_PER_UI
    phases = np.arange(2 * pda.SAMPLES_PER_UI) * step
    cursors = np.arange(-3, 40)[:, None] * pda.UI
    pulse = 4 * R * pda.IU * single_pole_pulse(phases[None, :] + cursors, tau)
    main = pulse[3]
    half = main - (np.abs(pulse).sum(axis=0) - np.abs(main))
    best = int(np.argmax(half))
    assert eye.height == pytest.approx(2 * half[best], rel=0.01)
    assert eye.cursor == pytest.approx(main[best], rel=0.01)
    assert eye.isi == pytest.approx(main[best] - half[best], rel=0.03)
    assert eye.width == pytest.approx(np.count_nonzero(half > 0) / pda.SAMPLES_PER_UI, abs=0.02)
    assert eye.best_time - DELAY == pytest.approx(phases[best], abs=1.5e-12)


# Crosstalk terms

@pytest.mark.parametrize("coupling, weak_bits", [(0.1, (2, 3)), (-0.1, (0, 1))])
def test_bundle_coupling_shows_as_crosstalk(coupling, weak_bits):
    print(f"checking line 0-1 coupling of {coupling:+g}")

    def transfer(freqs, rscale=1.0, rx="modal"):
        return uncoupled(freqs, couplings=[((0, 1), coupling), ((1, 0), coupling)])

    responses = pda.pulse_responses(transfer)
    for bit in range(4):
        eye = pda.peak_distortion(responses, bit)
        sign = 1 if bit in (0, 1) else -1
        own = 4 + 2 * coupling * sign
        expected = 2 * R * pda.IU * (own - 2 * abs(coupling))
        assert eye.height == pytest.approx(expected, rel=0.01)
        assert eye.crosstalk == pytest.approx(2 * abs(coupling) * R * pda.IU, rel=0.02)
        assert eye.crosstalk_share == pytest.approx(2 * abs(coupling) / own, rel=1e-3)
        if bit in weak_bits:
            assert eye.height == pytest.approx(180e-3, rel=0.01)
        else:
            assert eye.height == pytest.approx(200e-3, rel=0.01)


def test_crosstalk_is_counted_into_the_victim():
    print("checking one-way coupling from lines 1 and 2 onto line 0")
    forward, across = 0.1, 0.05

    def transfer(freqs, rscale=1.0, rx="modal"):
        return uncoupled(freqs, couplings=[((0, 1), forward), ((0, 2), across)])

    responses = pda.pulse_responses(transfer)
    same, opposite = abs(forward + across), abs(forward - across)
    expected = {0: 2 * opposite + same, 1: 2 * same + opposite, 2: 2 * same + opposite, 3: 2 * opposite + same}
    for bit, total in expected.items():
        eye = pda.peak_distortion(responses, bit)
        assert eye.crosstalk == pytest.approx(total * R * pda.IU, rel=0.02)


def test_aggressor_counts_four_cells():
    print("checking an aggressor coupled onto line 0")

    def transfer(freqs, rscale=1.0, rx="modal"):
        return uncoupled(freqs, couplings=[((0, 5), 0.1)])

    eye = pda.peak_distortion(pda.pulse_responses(transfer), 2)
    assert eye.aggressor == pytest.approx(4 * pda.IU * 0.1 * R, rel=0.02)
    assert eye.height == pytest.approx(180e-3, rel=0.01)


@pytest.mark.parametrize("offset, expected", [(0.0, 180e-3), (None, 200e-3)])
def test_clock_crosstalk_depends_on_its_phase(offset, expected):
    print(f"checking clock crosstalk at offset {offset}")

    def transfer(freqs, rscale=1.0, rx="modal"):
        return uncoupled(freqs, couplings=[((1, 4), 0.1)])

    responses = pda.pulse_responses(transfer, clock_offset=offset)
    eye = pda.peak_distortion(responses, 1)
    assert eye.height == pytest.approx(expected, rel=0.01)


# Width estimate

def test_width_estimate_takes_noise_and_jitter():
    print("checking the eye width estimate")
    responses = pda.pulse_responses(uncoupled)
    q = 7.034
    slope = 2 * 4 * R * pda.IU / pda.EDGE
    eye = pda.peak_distortion(responses, 0, jitter=0.6e-12, noise=1e-3)
    expected = 1 - (2 * q * 1e-3 / slope + 2 * q * 0.6e-12) / pda.UI
    assert eye.width_estimate == pytest.approx(expected, abs=3e-3)
    doubled = pda.peak_distortion(responses, 0, jitter=1.2e-12, noise=1e-3)
    assert doubled.width_estimate == pytest.approx(expected - 2 * q * 0.6e-12 / pda.UI, abs=3e-3)
    noisy = pda.peak_distortion(responses, 0, jitter=0.0, noise=150e-3)
    assert noisy.width_estimate == 0.0


# Replay

def test_replay_stays_inside_the_worst_case():
    print("replaying PRBS7 against the peak-distortion bound")

    def transfer(freqs, rscale=1.0, rx="modal"):
        return uncoupled(freqs, pole=10e9, couplings=[((0, 1), 0.08), ((1, 0), 0.08), ((2, 6), 0.05)])

    responses = pda.pulse_responses(transfer)
    bits = measure.prbs7_streams(254)
    time, waves = pda.replay(responses, bits, aggressor_seed=3)
    again = pda.replay(responses, bits, aggressor_seed=3)[1]
    assert np.array_equal(waves, again)
    for bit in range(4):
        worst = pda.peak_distortion(responses, bit)
        t0 = worst.best_time - 0.5 * pda.UI + 127 * pda.UI
        measured = measure.eye(time, waves[bit], bits[bit, 127:240], pda.UI, t0, 0.5)
        assert worst.height <= measured.height + 1e-6
        assert measured.height <= 2 * worst.cursor + 1e-6
        assert measured.height == pytest.approx(worst.height, rel=0.5)


# Bad input

def test_bad_transfer_fails():
    def short(freqs, rscale=1.0, rx="modal"):
        return uncoupled(freqs)[:, :5, :5]

    def broken(freqs, rscale=1.0, rx="modal"):
        matrix = uncoupled(freqs)
        matrix[3, 0, 0] = np.nan
        return matrix

    with pytest.raises(ValueError):
        pda.pulse_responses(short)
    with pytest.raises(ValueError):
        pda.pulse_responses(broken)


def test_bad_replay_bits_fail():
    responses = pda.pulse_responses(uncoupled)
    with pytest.raises(ValueError):
        pda.replay(responses, np.full((4, 10), 2))
    with pytest.raises(ValueError):
        pda.replay(responses, np.zeros((3, 10), dtype=int))
    with pytest.raises(ValueError):
        pda.replay(responses, np.zeros((4, 10_000), dtype=int))


# Cell currents per bit and launch delays

def test_weights_set_each_bits_swing():
    print("checking a cell current per bit")
    weights = np.array([0.25e-3, 0.5e-3, 0.75e-3, 1.0e-3])

    def transfer(freqs, rscale=1.0, rx="modal"):
        return uncoupled(freqs, couplings=[((0, 5), 0.1)])

    for rscale in (1.0, 0.8):
        responses = pda.pulse_responses(transfer, rscale=rscale, weights=weights)
        for bit in range(4):
            eye = pda.peak_distortion(responses, bit)
            assert eye.cursor == pytest.approx(4 * R * weights[bit] / rscale, rel=0.01)
            assert eye.aggressor == pytest.approx(0.1 * R * weights.sum() / rscale, rel=0.02)


def test_reweighted_matches_a_direct_run():
    print("checking reweighted responses against a direct run")
    weights = (0.29e-3, 0.52e-3, 0.75e-3, 0.52e-3)

    def transfer(freqs, rscale=1.0, rx="modal"):
        return uncoupled(freqs, pole=10e9, couplings=[((0, 1), 0.08), ((2, 6), 0.05), ((3, 4), 0.05)])

    direct = pda.pulse_responses(transfer, rscale=1.2, weights=weights)
    scaled = pda.reweighted(pda.pulse_responses(transfer, rscale=1.2), weights)
    assert np.allclose(scaled.currents, np.array(weights) / 1.2)
    for name in ("bits", "aggressors", "clock"):
        assert np.allclose(getattr(scaled, name), getattr(direct, name), atol=1e-12)


def test_launch_delay_moves_the_eye_later():
    print("checking that a launch delay on every line delays the eye")
    late = 20e-12
    early = pda.peak_distortion(pda.pulse_responses(uncoupled), 1)
    delayed = pda.peak_distortion(pda.pulse_responses(uncoupled, launch=np.full(4, late)), 1)
    assert delayed.best_time - early.best_time == pytest.approx(late, abs=1e-12)
    assert delayed.height == pytest.approx(early.height, rel=1e-3)


@pytest.mark.parametrize("where", ["launch", "deskew"])
def test_one_late_line_narrows_the_eye(where):
    print(f"checking one line delayed by its {where}")
    late = 25e-12
    delays = np.array([0.0, 0.0, late, 0.0])
    eye = pda.peak_distortion(pda.pulse_responses(uncoupled, **{where: delays}), 0)

    # The eye opens once the late line is halfway up and closes when the others are a third of the way down
    assert eye.width == pytest.approx(1 - late / pda.UI - pda.EDGE / 6 / pda.UI, abs=0.01)
    assert eye.height == pytest.approx(2 * 4 * R * pda.IU, rel=0.01)


def test_launch_and_deskew_add_up():
    print("checking a late launch on line 3 against RX delays on the others")
    late = 25e-12
    others = np.array([late, late, 0.0, late])
    responses = pda.pulse_responses(uncoupled, launch=late - others, deskew=others)
    eye = pda.peak_distortion(responses, 2)
    aligned = pda.peak_distortion(pda.pulse_responses(uncoupled), 2)
    assert eye.width == pytest.approx(1.0, abs=0.01)
    assert eye.best_time - aligned.best_time == pytest.approx(late, abs=1e-12)


def test_garbled_weights_and_delays_fail():
    print("checking that garbled weights, delays and stub ends fail")
    with pytest.raises(ValueError):
        pda.pulse_responses(uncoupled, weights=[0.5e-3] * 3)
    with pytest.raises(ValueError):
        pda.pulse_responses(uncoupled, weights=[0.5e-3] * 4, iu=0.5e-3)
    with pytest.raises(ValueError):
        pda.pulse_responses(uncoupled, launch=[0.0] * 5)
    with pytest.raises(ValueError):
        pda.pulse_responses(uncoupled, deskew=[0.0] * 3)
    with pytest.raises(ValueError):
        pda.pulse_responses(stub="middle")
    with pytest.raises(ValueError):
        pda.channel_launch("both")
