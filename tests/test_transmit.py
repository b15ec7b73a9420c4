# Transmit weights and stub end tests

from types import SimpleNamespace

import numpy as np
import pytest

from model import channel, ladder, pda, transmit


def parallel(a, b):
    return a * b / (a + b)


def outcome(heights=(), shares=(), peaks=()):
    eyes = [SimpleNamespace(height=h, crosstalk_share=s) for h, s in zip(heights, shares)]
    return SimpleNamespace(eyes=eyes, peak={"rx": np.array(peaks)})


def synthetic_case(rscale=1.0):
    """A case with 50 ohm pads and no coupling, bit m's pulse peaking at phase 10 * m."""
    lines = np.zeros((4, 4, pda.SAMPLES_PER_UI))
    for m in range(4):
        lines[:, m, 10 * m] = 100.0 * (m + 1)
    return transmit.Case(stub="rx", rscale=rscale, responses=None, lines={"tx": lines, "rx": lines / 2},
                         dc={"tx": 50.0 * np.eye(4), "rx": 40.0 * np.eye(4)})


# Stub ends

def test_no_extra_length_gives_no_decoded_crosstalk(monkeypatch):
    print("checking the channel with no extra length on line 3")
    monkeypatch.setattr(channel, "SKEW", 0.0)
    for stub in channel.STUB_ENDS:
        responses = pda.pulse_responses(rscale=1.0, cscale=1.0, stub=stub)
        shares = [pda.peak_distortion(responses, bit).crosstalk_share for bit in range(4)]
        print(f"  stub at the {stub.upper()} end: largest share {max(shares):.1e}")
        assert max(shares) < 1e-6


def test_tx_end_stub_with_launch_delay_keeps_crosstalk_low():
    print("checking the TX-end stub with lines 1, 2 and 4 launched late, equal weights")
    for rscale in transmit.RSCALES:
        responses = pda.pulse_responses(rscale=rscale, cscale=pda.CORNER_CSCALE[rscale], stub="tx")
        share = max(pda.peak_distortion(responses, bit).crosstalk_share for bit in range(4))
        print(f"  rscale {rscale:g}: peak decoded crosstalk {share:.1%}")
        assert share <= 0.05


def test_default_stub_end_is_the_rx_end():
    print("checking that the channel's default leaves the extra length at the RX end")
    freqs = np.array([1e9, 8e9])
    assert np.array_equal(channel.transfer(freqs), channel.transfer(freqs, stub="rx"))
    assert not np.allclose(channel.transfer(freqs), channel.transfer(freqs, stub="tx"))
    assert np.array_equal(pda.channel_deskew(), pda.channel_launch("tx"))
    assert not np.any(pda.channel_launch("rx")) and not np.any(pda.channel_deskew("tx"))


def test_tx_end_ladder_moves_the_extra_length():
    print("checking the TX-end ladder")
    text = ladder.generate(stub="tx")
    assert "at its TX end" in text
    assert ladder.generate(stub="rx") != text
    assert " n3_0 n3_1 " in text and " t3 n3_1 " not in text
    assert any(line.startswith("Lx3_") and line.split()[2] == "t3" for line in text.splitlines())
    assert any(line.startswith("L3_43 ") and line.split()[2] == "r3" for line in text.splitlines())


# Line levels

def test_t2_swing_into_its_modal_impedance(monkeypatch):
    print("checking a t2 current pattern at DC against Z2 || 70 ohm")
    monkeypatch.setattr(channel, "SKEW", 0.0)
    modal = channel.realised_impedances(channel.termination_values())[2]
    wire = channel.R_DC * channel.LENGTH
    pattern = pda.IU * channel.T[:, 2]
    volts = transmit.pad_voltages(pattern)
    tx = pattern * parallel(channel.TERM, modal + wire)
    rx = tx * modal / (modal + wire)
    print(f"  TX pad {volts['tx'][0] * 1e3:.2f} mV against {tx[0] * 1e3:.2f} mV by hand")
    assert np.allclose(volts["tx"], tx, rtol=0.01)
    assert np.allclose(volts["rx"], rx, rtol=0.01)

    # Take the same swing from the pulses at the RX pads, where every mode is matched
    pulses = transmit.line_pulses(1.0, 1.0, "rx", np.zeros(4))
    swing = pda.IU * transmit.folded(pulses["rx"][:, 2]).max(axis=-1)
    assert np.allclose(swing, np.abs(rx), rtol=0.01)


def test_mean_level_is_i0_and_every_cell_into_t0():
    print("checking the mean line level against t0's impedance")
    case = transmit.Case(stub="rx", rscale=1.0, responses=None, lines=None,
                         dc=transmit.dc_transfer(1.0, "rx"))
    case.lines = {end: np.zeros((4, 4, pda.SAMPLES_PER_UI)) for end in transmit.ENDS}
    mean, peak = transmit.line_levels(case, transmit.EQUAL)
    t0 = channel.termination_values()["ground"]
    wire = channel.R_DC * channel.LENGTH
    current = transmit.I0 + 4 * pda.IU
    assert np.allclose(mean["tx"], current * parallel(channel.TERM, t0 + wire), rtol=0.01)
    assert np.array_equal(peak["rx"], mean["rx"])


def test_line_levels_known_answer():
    print("checking line levels on a synthetic case")
    weights = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-3
    for rscale in (1.0, 0.8):
        mean, peak = transmit.line_levels(synthetic_case(rscale), weights)
        current = (transmit.I0 + weights.sum()) / rscale
        assert np.allclose(mean["tx"], 50.0 * current)
        assert np.allclose(mean["rx"], 40.0 * current)

        # Each bit peaks at its own phase, so the worst phase is bit 3's alone
        assert np.allclose(peak["tx"] - mean["tx"], 400.0 * 4e-3 / rscale)
        assert np.allclose(peak["rx"] - mean["rx"], 200.0 * 4e-3 / rscale)

    # Weight bit 0 up and it sets the worst phase instead
    mean, peak = transmit.line_levels(synthetic_case(), np.array([5.0, 1.0, 1.0, 1.0]) * 1e-3)
    assert np.allclose(peak["tx"] - mean["tx"], 100.0 * 5e-3)


def test_worst_figures_in_both_orders():
    print("checking the worst eye, share and peak in both orders")
    low = outcome(heights=(0.05, 0.03), shares=(0.02, 0.06), peaks=(0.16, 0.17))
    high = outcome(heights=(0.08, 0.04), shares=(0.01, 0.04), peaks=(0.15, 0.18))
    for pair in ([low, high], [high, low]):
        assert transmit.worst_eye(pair) == pytest.approx(0.03)
        assert transmit.peak_share(pair) == pytest.approx(0.06)
        assert transmit.peak_voltage(pair) == pytest.approx(0.18)


# Weight choice

def test_split_weights_hold_the_traffic_mean():
    print("checking that a held line carries the traffic mean")
    weights = transmit.split_weights(0.3, 0.45, 1.1e-3)
    held = transmit.I0 + 2 * (weights[0] + weights[2])
    assert held == pytest.approx(transmit.I0 + weights.sum())
    assert weights[0] + weights[2] == pytest.approx(weights[1] + weights[3])


def test_chooser_keeps_the_sum_rule_and_the_peak_limit():
    print("choosing weights on a coarse grid at rscale 1.0")
    case = transmit.build_case("tx", 1.0)
    equal = transmit.evaluate(case, transmit.EQUAL)
    limit = transmit.peak_voltage([equal])
    weights = transmit.choose_weights([case], [limit], coarse=[0.25, 0.5, 0.75], fine_steps=3)
    chosen = transmit.evaluate(case, weights)
    print(f"  weights {np.round(weights * 1e3, 3)} mA, worst eye {transmit.worst_eye([chosen]) * 1e3:.1f} mV")
    assert weights[0] + weights[2] == pytest.approx(weights[1] + weights[3], rel=1e-9)
    assert transmit.peak_voltage([chosen]) <= limit * (1 + 1e-9)
    assert transmit.peak_voltage([chosen]) >= limit * 0.999
    assert transmit.worst_eye([chosen]) >= transmit.worst_eye([equal])


def test_chooser_keeps_the_crosstalk_cap():
    print("choosing weights under a crosstalk cap at rscale 1.0")
    case = transmit.build_case("tx", 1.0)
    limit = transmit.peak_voltage([transmit.evaluate(case, transmit.EQUAL)])
    free = transmit.choose_weights([case], [limit], coarse=[0.2, 0.35, 0.5], fine_steps=3, cap=1.0)
    free_share = transmit.peak_share([transmit.evaluate(case, free)])
    capped = transmit.choose_weights([case], [limit], coarse=[0.2, 0.35, 0.5], fine_steps=3,
                                     cap=free_share * 0.9)
    capped_share = transmit.peak_share([transmit.evaluate(case, capped)])
    print(f"  share {free_share * 100:.1f} % free, {capped_share * 100:.1f} % capped")
    assert capped_share <= free_share * 0.9
    with pytest.raises(ValueError, match="crosstalk share"):
        transmit.choose_weights([case], [limit], coarse=[0.2, 0.5], fine_steps=2, cap=0.0)


# Bad input

def test_garbled_stub_and_weights_fail():
    print("checking that garbled stub ends, weights and limits fail")
    with pytest.raises(ValueError):
        channel.transfer([1e9], stub="middle")
    with pytest.raises(ValueError):
        ladder.generate(stub="both")
    with pytest.raises(SystemExit):
        ladder.main(["--stub", "rx"])
    with pytest.raises(ValueError):
        transmit.pad_voltages([1e-3, 1e-3, 1e-3])
    with pytest.raises(ValueError):
        transmit.line_levels(synthetic_case(), [1e-3] * 5)
    with pytest.raises(ValueError):
        transmit.choose_weights([synthetic_case()], [0.17, 0.17])
