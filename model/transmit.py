# Transmit weights per bit

import argparse
from dataclasses import dataclass

import numpy as np

from model import channel, pda

I0 = 0.25e-3
RSCALES = (0.8, 1.0, 1.2)
EQUAL = (pda.IU,) * 4
EXAMPLE = (0.29e-3, 0.52e-3, 0.75e-3, 0.52e-3)
ENDS = ("tx", "rx")
TX_PADS = list(range(4))
RX_PADS = list(range(9, 13))

# Largest peak decoded crosstalk share that a chosen set may leave at any rscale
# A search for the worst eye alone starves bit 0 until its crosstalk share passes 10 %, which the
# receiver cannot remove, so the search stays near the 5 % of the stretch row.
CROSSTALK_CAP = 0.07

# Shares IU0 / (IU0 + IU2) and IU1 / (IU1 + IU3), searched coarse then fine
COARSE = np.linspace(0.05, 0.95, 19)
FINE_SPAN = 0.05
FINE_STEPS = 11


@dataclass
class Case:
    """One stub end at one rscale: decoded responses at equal weights and the line pulses.

    lines[end][j, m, p] is the sum over every cursor of |v| at line j's pad at that end,
    at sampling phase p, for a symbol of bit m at 1 A a cell. dc[end][j, i] is the DC
    voltage at line j's pad per ampere into line i.
    """

    stub: str
    rscale: float
    responses: pda.Responses
    lines: dict
    dc: dict


@dataclass
class Outcome:
    """Figures of one set of weights in one case."""

    case: Case
    weights: np.ndarray
    eyes: list
    mean: dict
    peak: dict


def line_pulses(rscale, cscale, stub, launch, ui=pda.UI, edge=pda.EDGE, window=pda.WINDOW, fmax=pda.FMAX):
    """Voltage at each bundle pad (TX and RX) for a +1 symbol of each bit at 1 A a cell."""
    count, step, freqs = pda.record(ui, window)
    used = freqs <= fmax
    probe = freqs[used].copy()
    probe[0] = probe[1] * 1e-3
    matrix = channel.impedance_matrix(probe, rscale, cscale, stub=stub)[:, :, :9]
    matrix = pda.delayed(matrix, freqs[used], launch, axis=2)
    pulse = pda.band_pulse(freqs[used], ui, edge, fmax)[:, None, None]

    # Drive each bit's code pattern into the four lines
    result = {}
    for end, pads in (("tx", TX_PADS), ("rx", RX_PADS)):
        spectrum = np.zeros((freqs.size, len(pads), 4), dtype=complex)
        spectrum[used] = np.einsum("fji,im->fjm", matrix[:, pads][:, :, list(pda.BUNDLE)], pda.CODE) * pulse
        result[end] = np.moveaxis(np.fft.irfft(spectrum, n=count, axis=0) / step, 0, -1)
    return result


def dc_transfer(rscale=1.0, stub="rx"):
    """DC voltage at each bundle pad per ampere into each bundle line, for both ends."""
    matrix = channel.impedance_matrix([0.0], rscale, stub=stub)[0].real
    return {"tx": matrix[np.ix_(TX_PADS, TX_PADS)], "rx": matrix[np.ix_(RX_PADS, TX_PADS)]}


def pad_voltages(currents, rscale=1.0, stub="rx"):
    """DC voltage at the TX and RX pads of the bundle lines for the given line currents (A)."""
    currents = pda.per_line(currents, "currents")
    return {end: matrix @ currents for end, matrix in dc_transfer(rscale, stub).items()}


def build_case(stub, rscale, report=print):
    """Responses of one stub end at one rscale, each stub with its own deskew or launch delays."""
    cscale = pda.CORNER_CSCALE.get(rscale, 1.0)
    launch = pda.channel_launch(stub)
    report(f"model.transmit: stub at the {stub.upper()} end, rscale {rscale:g}, cscale {cscale:g}")
    responses = pda.pulse_responses(rscale=rscale, cscale=cscale, stub=stub, weights=EQUAL)
    lines = {end: folded(pulses) for end, pulses in line_pulses(rscale, cscale, stub, launch).items()}
    return Case(stub=stub, rscale=rscale, responses=responses, lines=lines, dc=dc_transfer(rscale, stub))


def folded(waves):
    """Sum of |wave| over every cursor at each sampling phase, along the last axis."""
    shape = waves.shape[:-1] + (-1, pda.SAMPLES_PER_UI)
    return np.abs(waves).reshape(shape).sum(axis=-2)


def line_levels(case, weights):
    """Mean and peak voltage (V) of each bundle line at both pads.

    Line j carries I0 + sum_k IU_k (1 + T_jk d_k), so its mean current is I0 + sum_k IU_k on
    every line. The peak is the mean plus the worst sum of the bits' pulses over all cursors.
    """
    currents = pda.cell_currents(case.rscale, weights=weights)
    mean_current = I0 / case.rscale + currents.sum()
    mean, peak = {}, {}
    for end in ENDS:
        mean[end] = case.dc[end] @ np.full(4, mean_current)
        swing = np.einsum("m,jmp->jp", currents, case.lines[end]).max(axis=-1)
        peak[end] = mean[end] + swing
    return mean, peak


def evaluate(case, weights):
    weights = pda.per_line(weights, "weights")
    responses = pda.reweighted(case.responses, weights)
    eyes = [pda.peak_distortion(responses, bit) for bit in range(4)]
    mean, peak = line_levels(case, weights)
    return Outcome(case=case, weights=weights, eyes=eyes, mean=mean, peak=peak)


def worst_eye(outcomes):
    """Smallest eye height (V) over every bit of every outcome."""
    return min(eye.height for outcome in outcomes for eye in outcome.eyes)


def peak_share(outcomes):
    """Largest decoded crosstalk share over every bit of every outcome."""
    return max(eye.crosstalk_share for outcome in outcomes for eye in outcome.eyes)


def peak_voltage(outcomes, end="rx"):
    """Highest peak line voltage (V) at one end over every outcome."""
    return max(float(outcome.peak[end].max()) for outcome in outcomes)


def split_weights(first, second, total):
    """Weights with IU0 + IU2 = IU1 + IU3 = total, IU0 and IU1 taking the given shares of it."""
    return np.array([first, second, 1 - first, 1 - second]) * total


def largest_total(cases, first, second, limits):
    """Largest IU0 + IU2 whose RX peak line voltage stays within each case's limit (V).

    The mean grows with I0 + 2 * total and the swing with total, so the peak is linear in total.
    """
    totals = []
    for case, limit in zip(cases, limits):
        base = line_levels(case, split_weights(first, second, 0.0))[1]["rx"]
        unit = line_levels(case, split_weights(first, second, 1e-3))[1]["rx"] - base
        totals.append(1e-3 * np.min((limit - base) / unit))
    return min(totals)


def score(cases, first, second, limits):
    """Worst pad eye (V), peak crosstalk share and weights of one pair of shares."""
    weights = split_weights(first, second, largest_total(cases, first, second, limits))
    outcomes = [evaluate(case, weights) for case in cases]
    return worst_eye(outcomes), peak_share(outcomes), weights


def choose_weights(cases, limits, coarse=COARSE, fine_steps=FINE_STEPS, cap=CROSSTALK_CAP, report=print):
    """Weights IU_k with IU0 + IU2 = IU1 + IU3 giving the largest worst pad eye over the cases.

    Each candidate is scaled up until the RX peak line voltage meets its case's limit, because
    every eye grows with the scale, and a candidate whose crosstalk share passes the cap is
    passed over. A coarse grid of shares is followed by a fine one around its best.
    """
    if len(limits) != len(cases):
        raise ValueError(f"{len(cases)} cases need as many limits, got {len(limits)}")
    best_height, best_weights, best_shares = -np.inf, None, (0.5, 0.5)
    firsts = seconds = np.asarray(coarse, dtype=float)
    for search in range(2):
        report(f"model.transmit: weight search pass {search + 1}, {len(firsts) * len(seconds)} candidates")
        for first in firsts:
            for second in seconds:
                height, share, weights = score(cases, first, second, limits)
                if share <= cap and height > best_height:
                    best_height, best_weights, best_shares = height, weights, (first, second)
        if best_weights is None:
            raise ValueError(f"no weights leave the crosstalk share within {cap * 100:g} %")

        # Refine around the best shares so far
        firsts, seconds = (np.clip(share + np.linspace(-FINE_SPAN, FINE_SPAN, fine_steps), 0.01, 0.99)
                           for share in best_shares)
    report(f"model.transmit: chosen weights give a worst pad eye of {best_height * 1e3:.1f} mV")
    return best_weights


def format_eyes(outcomes):
    lines = [
        "Decoded pad eyes (model: channel, ideal codec, peak distortion at the RX pads, no receiver)",
        "RX-end stub with RX deskew, TX-end stub with lines 1, 2 and 4 launched "
        f"{channel.SKEW * 1e12:g} ps late",
        "",
        f"{'stub':<5}{'weights':<9}{'r/c':>8}{'bit0':>7}{'bit1':>7}{'bit2':>7}{'bit3':>7}{'worst':>7}{'xt_pk':>7}",
        f"{'':<5}{'':<9}{'':>8}{'mV':>7}{'mV':>7}{'mV':>7}{'mV':>7}{'mV':>7}{'%':>7}",
    ]
    for name, outcome in outcomes:
        case = outcome.case
        corner = f"{case.rscale:g}/{pda.CORNER_CSCALE.get(case.rscale, 1.0):g}"
        heights = "".join(f"{eye.height * 1e3:>7.1f}" for eye in outcome.eyes)
        lines.append(f"{case.stub:<5}{name:<9}{corner:>8}{heights}{worst_eye([outcome]) * 1e3:>7.1f}"
                     f"{peak_share([outcome]) * 100:>7.1f}")
    return "\n".join(lines)


def format_levels(outcomes):
    lines = [
        "Line voltages above vss (model: DC mean, peak by peak distortion over the bundle's own bits)",
        "",
        f"{'stub':<5}{'weights':<9}{'r/c':>8}{'pad':>4}{'mean1':>7}{'mean2':>7}{'mean3':>7}{'mean4':>7}"
        f"{'peak1':>7}{'peak2':>7}{'peak3':>7}{'peak4':>7}",
        f"{'':<5}{'':<9}{'':>8}{'':>4}" + f"{'mV':>7}" * 8,
    ]
    for name, outcome in outcomes:
        case = outcome.case
        corner = f"{case.rscale:g}/{pda.CORNER_CSCALE.get(case.rscale, 1.0):g}"
        for end in ENDS:
            values = "".join(f"{v * 1e3:>7.1f}" for v in np.concatenate([outcome.mean[end], outcome.peak[end]]))
            lines.append(f"{case.stub:<5}{name:<9}{corner:>8}{end:>4}{values}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.transmit")
    parser.add_argument("--weights", type=float, nargs=4, metavar="MA",
                        help="IU0 to IU3 in mA at rscale 1 instead of searching for them")
    arguments = parser.parse_args(argv)

    def report(text):
        print(text, flush=True)

    cases = {(stub, rscale): build_case(stub, rscale, report) for stub in ("rx", "tx") for rscale in RSCALES}

    # Take today's limit from equal weights with the stub at the RX end
    limits = [peak_voltage([evaluate(cases["rx", rscale], EQUAL)]) for rscale in RSCALES]
    report("model.transmit: today's RX peak line voltage "
           + ", ".join(f"{limit * 1e3:.1f} mV at rscale {rscale:g}" for limit, rscale in zip(limits, RSCALES)))
    if arguments.weights:
        name, chosen = "given", np.array(arguments.weights) * 1e-3
    else:
        name, chosen = "chosen", choose_weights([cases["tx", rscale] for rscale in RSCALES], limits, report=report)

    sets = (("equal", EQUAL), ("example", EXAMPLE), (name, chosen))
    outcomes = [(name, evaluate(cases[stub, rscale], weights))
                for stub in ("rx", "tx") for name, weights in sets for rscale in RSCALES]
    print()
    print("Weights IU0 to IU3 at rscale 1 (model), scaled as 1/rscale")
    for name, weights in sets:
        print(f"  {name:<8}" + " ".join(f"{w * 1e3:.3f}" for w in weights) + " mA,"
              f" IU0 + IU2 = {(weights[0] + weights[2]) * 1e3:.3f} mA, IU1 + IU3 = {(weights[1] + weights[3]) * 1e3:.3f} mA")
    print()
    print(format_eyes(outcomes))
    print()
    print(format_levels(outcomes))

    # Print the worst figures of each case
    print()
    print(f"model_tx_weights_{name}_ma = " + " ".join(f"{w * 1e3:.4f}" for w in chosen))
    for limit, rscale in zip(limits, RSCALES):
        tag = f"r{rscale:g}".replace(".", "p")
        print(f"model_rx_peak_today_{tag} = {limit:.4f}")
    for name, outcome in outcomes:
        tag = f"{outcome.case.stub}_{name}_r{outcome.case.rscale:g}".replace(".", "p")
        print(f"model_pad_eye_{tag} = {worst_eye([outcome]):.5f}")
        print(f"model_crosstalk_share_{tag} = {peak_share([outcome]):.4f}")
        print(f"model_rx_peak_{tag} = {peak_voltage([outcome]):.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
