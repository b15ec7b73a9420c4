# Peak-distortion model of the decoded bits

import argparse
import dataclasses
import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

IU = 0.5e-3
UI = 62.5e-12
EDGE = 10e-12
SAMPLES_PER_UI = 125
WINDOW = 16e-9
FMAX = 160e9

BUNDLE = (0, 1, 2, 3)
CLOCK = 4
AGGRESSORS = (5, 6, 7, 8)
CELLS = 4

# Columns are the codes t0..t3, rows the lines
CODE = np.array([[1, 1, 1, 1], [1, 1, -1, -1], [1, -1, 1, -1], [1, -1, -1, 1]], dtype=float).T

JITTER = 0.6e-12
NOISE = 1.0e-3
BER = 1e-12


@dataclass
class Responses:
    """Decoded responses on one time grid (step ui / 125, periodic over the window).

    bits[k, m] is decoded bit k for a single +1 symbol of bit m, aggressors[k, a]
    decoded bit k for a +1 symbol of aggressor line a at its full swing
    (the sum of the cell currents), and clock[k] decoded bit k under the
    running clock pattern. Symbols are +-1 around each line's mean current, so
    the mean drops out of every bit and bit 0 is seen against its reference.
    currents holds each bit's cell current IU_k and iu their mean.
    """

    time: np.ndarray
    bits: np.ndarray
    aggressors: np.ndarray
    clock: np.ndarray
    ui: float
    iu: float
    currents: np.ndarray
    rscale: float
    cscale: float
    rx: str


@dataclass
class BitEye:
    bit: int
    height: float
    width: float
    best_time: float
    cursor: float
    isi: float
    crosstalk: float
    aggressor: float
    clock: float
    width_estimate: float
    crosstalk_share: float


CORNER_CSCALE = {0.8: 1.2, 1.0: 1.0, 1.2: 0.8}


def catch_up(end, stub):
    """Delays (s) at one end that hold every line back to the channel's long line, if its extra length is there."""
    from model import channel

    delays = np.full(len(BUNDLE), channel.SKEW)
    delays[channel.SKEW_LINE] = 0.0
    return delays if channel.stub_end(stub) == end else np.zeros(len(BUNDLE))


def channel_deskew(stub="rx"):
    """RX delays (s) that line up the bundle's lines against the channel's long line."""
    return catch_up("rx", stub)


def channel_launch(stub="tx"):
    """TX launch delays (s) that bring the bundle's lines into the coupled section together."""
    return catch_up("tx", stub)


def per_line(values, name):
    """One value per bundle line or bit, as a float array; anything else fails."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(BUNDLE),) or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} needs {len(BUNDLE)} finite values, got {values.tolist()}")
    return values


def cell_currents(rscale=1.0, iu=None, weights=None):
    """Cell current of each bit (A): the weights IU_k at rscale 1, or iu for every bit, or IU.

    The cells hold I*R constant, so the weights and the default scale as 1/rscale. An explicit
    iu is taken as it is.
    """
    if weights is not None and iu is not None:
        raise ValueError("give either iu or weights, not both")
    if weights is not None:
        return per_line(weights, "weights") / rscale
    return np.full(len(BUNDLE), IU / rscale if iu is None else iu, dtype=float)


def record(ui=UI, window=WINDOW):
    """Sample count, time step and frequencies of a periodic record of an even number of UI."""
    uis = 2 * math.ceil(window / ui / 2)
    count = uis * SAMPLES_PER_UI
    step = ui / SAMPLES_PER_UI
    return count, step, np.fft.rfftfreq(count, step)


def band_pulse(freqs, ui=UI, edge=EDGE, fmax=FMAX):
    """Pulse spectrum with the top quarter of the band tapered, which keeps its edges from ringing."""
    taper = np.clip((fmax - freqs) / (0.25 * fmax), 0.0, 1.0)
    taper = 0.5 - 0.5 * np.cos(np.pi * taper)
    return pulse_spectrum(freqs, ui, edge) * taper


def delayed(matrix, freqs, delays, axis):
    """Matrix [f, j, i] with its bundle rows (axis 1) or columns (axis 2) delayed by delays (s)."""
    phase = np.exp(-2j * np.pi * np.asarray(freqs)[:, None] * per_line(delays, "delays")[None, :])
    matrix = matrix.copy()
    if axis == 1:
        matrix[:, list(BUNDLE), :] *= phase[:, :, None]
    else:
        matrix[:, :, list(BUNDLE)] *= phase[:, None, :]
    return matrix


def pulse_spectrum(freqs, ui=UI, edge=EDGE):
    """Spectrum of a unit current pulse, 50 % points at 0 and ui, linear edges."""
    freqs = np.asarray(freqs, dtype=float)
    return ui * np.sinc(freqs * ui) * np.sinc(freqs * edge) * np.exp(-1j * np.pi * freqs * ui)


def pulse_responses(transfer=None, rscale=1.0, rx="modal", cscale=None, iu=None, ui=UI, edge=EDGE,
                    window=WINDOW, fmax=FMAX, clock_offset=None, deskew=None, weights=None, launch=None,
                    stub="rx"):
    """Decoded pulse responses of the bundle, the clock line and the aggressors.

    transfer(freqs, rscale=, rx=) returns H[f, j, i], the voltage at RX pad j
    per ampere injected at TX pad i. By default it is model.channel.transfer
    with line 3's extra length at the stub end, which also sets the default
    RX deskew and TX launch delays. Each bit's cell current comes from iu or
    the weights IU_k (see cell_currents). deskew and launch give an extra RX
    and TX delay per bundle line in seconds. Every aggressor line and the
    clock line swing by the sum of the cell currents. The clock line runs 1010
    from clock_offset (default half a UI, the quarter period by which the
    clock trails data).
    """
    if transfer is None:
        from model import channel

        transfer = functools.partial(channel.transfer, stub=channel.stub_end(stub))
        deskew = channel_deskew(stub) if deskew is None else deskew
        launch = channel_launch(stub) if launch is None else launch
    currents = cell_currents(rscale, iu, weights)
    clock_offset = ui / 2 if clock_offset is None else clock_offset
    count, step, freqs = record(ui, window)
    uis = count // SAMPLES_PER_UI
    used = freqs <= fmax

    # Evaluate the channel just above 0 Hz, where its line model is singular
    probe = freqs[used].copy()
    probe[0] = probe[1] * 1e-3
    options = {} if cscale is None else {"cscale": cscale}
    matrix = np.asarray(transfer(probe, rscale=rscale, rx=rx, **options))
    lines = max(AGGRESSORS) + 1
    if matrix.ndim != 3 or matrix.shape[0] != used.sum() or min(matrix.shape[1:]) < lines:
        raise ValueError(f"transfer returned shape {matrix.shape}, expected ({used.sum()}, >={lines}, >={lines})")
    if not np.all(np.isfinite(matrix)):
        raise ValueError("transfer returned NaN or infinite values")
    matrix = matrix[:, :lines, :lines]

    # Launch the bundle lines late at the TX, deskew them at the RX
    if launch is not None:
        matrix = delayed(matrix, freqs[used], launch, axis=2)
    if deskew is not None:
        matrix = delayed(matrix, freqs[used], deskew, axis=1)

    # Decode with the ideal codec
    decoded = np.einsum("jk,fji->fki", CODE, matrix[:, list(BUNDLE), :])
    pulse = band_pulse(freqs[used], ui, edge, fmax)[:, None, None]
    spectra = np.zeros((freqs.size, len(BUNDLE), lines), dtype=complex)
    spectra[used] = decoded * pulse

    def to_time(spectrum):
        return np.fft.irfft(spectrum, n=count, axis=0) / step

    bits = to_time(np.einsum("fki,im->fkm", spectra[:, :, list(BUNDLE)], CODE)) * currents
    aggressors = to_time(spectra[:, :, list(AGGRESSORS)]) * currents.sum()

    # Run the clock line as a 1010 pattern offset by clock_offset
    train = np.zeros(count)
    starts = (np.arange(uis) * SAMPLES_PER_UI + round(clock_offset / step)) % count
    train[starts] = (-1.0) ** np.arange(uis)
    clock_pulse = spectra[:, :, CLOCK] * np.fft.rfft(train)[:, None]
    clock = to_time(clock_pulse) * currents.sum()

    return Responses(
        time=np.arange(count) * step,
        bits=np.moveaxis(bits, 0, -1),
        aggressors=np.moveaxis(aggressors, 0, -1),
        clock=np.moveaxis(clock, 0, -1),
        ui=ui, iu=float(currents.mean()), currents=currents, rscale=rscale, cscale=cscale, rx=rx,
    )


def reweighted(responses, weights):
    """The same responses with new cell currents, weights IU_k at rscale 1 as in cell_currents."""
    currents = cell_currents(responses.rscale, weights=weights)
    ratio = currents / responses.currents
    total = currents.sum() / responses.currents.sum()
    return dataclasses.replace(responses, bits=responses.bits * ratio[None, :, None],
                               aggressors=responses.aggressors * total, clock=responses.clock * total,
                               iu=float(currents.mean()), currents=currents)


def _folded(wave):
    # Sum |wave| over every cursor that shares a sampling phase
    total = np.abs(wave).reshape(-1, SAMPLES_PER_UI).sum(axis=0)
    return np.tile(total, wave.size // SAMPLES_PER_UI)


def distortion(responses, bit):
    """Main cursor and worst-case distortion terms at every sampling time (V)."""
    own = responses.bits[bit, bit]
    others = [m for m in range(len(BUNDLE)) if m != bit]
    return {
        "cursor": own,
        "isi": _folded(own) - np.abs(own),
        "crosstalk": sum(_folded(responses.bits[bit, m]) for m in others),
        "aggressor": sum(_folded(wave) for wave in responses.aggressors[bit]),
        "clock": np.abs(responses.clock[bit]),
    }


def half_eye(terms):
    """Worst-case half-eye (V) at every sampling time from the distortion terms."""
    return terms["cursor"] - terms["isi"] - terms["crosstalk"] - terms["aggressor"] - terms["clock"]


def _open_run(margin, centre, threshold):
    """Width in samples of the run around centre where margin exceeds threshold."""
    above = margin > threshold
    if not above[centre]:
        return 0.0
    count = margin.size
    left = centre
    while above[(left - 1) % count] and centre - left < count:
        left -= 1
    right = centre
    while above[(right + 1) % count] and right - centre < count:
        right += 1

    # Interpolate each edge between the last open and the first closed sample
    def edge(inside, outside):
        a = margin[inside % count] - threshold
        b = margin[outside % count] - threshold
        return a / (a - b)

    return (right - left) + edge(left, left - 1) + edge(right, right + 1)


def peak_distortion(responses, bit, jitter=JITTER, noise=NOISE, ber=BER):
    """Worst-case decoded eye of one bit by peak distortion.

    The half-eye at each sampling time is the main cursor less the absolute
    sums of the other cursors, the other bits, the aggressors and the clock.
    Each aggressor line may take its full swing of either sign in every UI,
    independently of the others. The width estimate keeps the run where the
    half-eye exceeds Q*noise and then takes 2*Q*jitter off it, with Q from the
    bit error rate. crosstalk_share is the sum of the other bits' peak
    responses over the bit's own peak.
    """
    terms = distortion(responses, bit)
    half = half_eye(terms)
    best = int(np.argmax(half))
    step = responses.ui / SAMPLES_PER_UI
    q = norm.isf(ber)

    width = _open_run(half, best, 0.0) * step / responses.ui
    estimate = _open_run(half, best, q * noise) * step - 2 * q * jitter
    own = responses.bits[bit, bit]
    others = [m for m in range(len(BUNDLE)) if m != bit]
    peak = own.max()
    share = sum(np.abs(responses.bits[bit, m]).max() for m in others) / peak if peak > 0 else math.inf
    return BitEye(
        bit=bit,
        height=float(2 * half[best]),
        width=float(width),
        best_time=float(responses.time[best]),
        cursor=float(terms["cursor"][best]),
        isi=float(terms["isi"][best]),
        crosstalk=float(terms["crosstalk"][best]),
        aggressor=float(terms["aggressor"][best]),
        clock=float(terms["clock"][best]),
        width_estimate=float(max(estimate, 0.0) / responses.ui),
        crosstalk_share=float(share),
    )


def replay(responses, bits, aggressor_seed=1):
    """Decoded waveforms for the given bits (rows 0..3, values 0/1) by superposition.

    The aggressors carry seeded random levels, four cells of +-1 each, and the
    clock runs throughout. The record must fit the response window.
    """
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[0] != len(BUNDLE) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 4-row array of 0/1")
    count = responses.time.size
    length = bits.shape[1] * SAMPLES_PER_UI
    if length > count:
        raise ValueError(f"{bits.shape[1]} bits do not fit a window of {count // SAMPLES_PER_UI} UI")

    # Place one impulse per symbol
    symbols = np.zeros((len(BUNDLE), count))
    symbols[:, :length:SAMPLES_PER_UI] = 2.0 * bits - 1.0
    generator = np.random.default_rng(aggressor_seed)
    cells = generator.choice([-1.0, 1.0], size=(len(AGGRESSORS), CELLS, bits.shape[1]))
    levels = np.zeros((len(AGGRESSORS), count))
    levels[:, :length:SAMPLES_PER_UI] = cells.sum(axis=1) / CELLS

    # Convolve circularly with the responses
    def convolve(responses_by_source, sources):
        product = np.fft.rfft(responses_by_source, axis=-1) * np.fft.rfft(sources, axis=-1)[None]
        return np.fft.irfft(product, n=count, axis=-1).sum(axis=1)

    waves = convolve(responses.bits, symbols) + convolve(responses.aggressors, levels) + responses.clock
    return responses.time, waves


def eye_table(transfer=None, rscales=(0.8, 1.0, 1.2), networks=("modal", "diagonal70"),
              jitter=JITTER, noise=NOISE, ber=BER, deskew=None, report=None):
    """Rows of (rx, rscale, BitEye); each rscale runs with its corner's cscale."""
    rows = []
    for rx in networks:
        for rscale in rscales:
            if report:
                report(f"model.pda: {rx} termination at rscale {rscale:g}")
            responses = pulse_responses(transfer, rscale=rscale, rx=rx, cscale=CORNER_CSCALE.get(rscale),
                                        deskew=deskew)
            for bit in range(len(BUNDLE)):
                rows.append((rx, rscale, peak_distortion(responses, bit, jitter, noise, ber)))
    return rows


def format_table(rows, jitter=JITTER, noise=NOISE, ber=BER):
    lines = [
        "Peak-distortion eye of the decoded bits (model: channel, ideal codec, no RX gain)",
        f"Width estimate at BER {ber:g} with {jitter * 1e12:.2f} ps rms jitter and {noise * 1e3:.2f} mV rms noise",
        "",
        f"{'rx':<11}{'r/c':>8}{'bit':>4}{'height':>8}{'width':>7}{'w_est':>7}{'t_best':>8}"
        f"{'cursor':>8}{'isi':>7}{'xtalk':>7}{'aggr':>7}{'clock':>7}{'xt_pk':>7}",
        f"{'':<11}{'':>8}{'':>4}{'mV':>8}{'UI':>7}{'UI':>7}{'ps':>8}"
        f"{'mV':>8}{'mV':>7}{'mV':>7}{'mV':>7}{'mV':>7}{'%':>7}",
    ]
    for rx, rscale, eye in rows:
        corner = f"{rscale:g}/{CORNER_CSCALE.get(rscale, 1.0):g}"
        lines.append(
            f"{rx:<11}{corner:>8}{eye.bit:>4}{eye.height * 1e3:>8.1f}{eye.width:>7.3f}"
            f"{eye.width_estimate:>7.3f}{eye.best_time * 1e12:>8.1f}{eye.cursor * 1e3:>8.1f}"
            f"{eye.isi * 1e3:>7.1f}{eye.crosstalk * 1e3:>7.1f}{eye.aggressor * 1e3:>7.2f}"
            f"{eye.clock * 1e3:>7.2f}{eye.crosstalk_share * 100:>7.1f}"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.pda")
    parser.add_argument("--jitter", type=float, default=JITTER * 1e12, help="rms clock jitter, ps")
    parser.add_argument("--noise", type=float, default=NOISE * 1e3, help="rms noise at the decoded bit, mV")
    parser.add_argument("--deskew", choices=("channel", "none"), default="channel",
                        help="RX deskew against the channel's long line, or none")
    arguments = parser.parse_args(argv)
    jitter, noise = arguments.jitter * 1e-12, arguments.noise * 1e-3
    deskew = channel_deskew() if arguments.deskew == "channel" else np.zeros(len(BUNDLE))

    print(f"model.pda: RX deskew {', '.join(f'{d * 1e12:.1f}' for d in deskew)} ps", flush=True)
    rows = eye_table(jitter=jitter, noise=noise, deskew=deskew, report=lambda text: print(text, flush=True))
    print()
    print(format_table(rows, jitter, noise))

    # Print the worst bit of each case as figures
    print()
    for rx in dict.fromkeys(rx for rx, _, _ in rows):
        for rscale in dict.fromkeys(rscale for name, rscale, _ in rows if name == rx):
            eyes = [eye for name, value, eye in rows if name == rx and value == rscale]
            tag = f"{rx}_r{rscale:g}".replace(".", "p")
            print(f"model_eye_height_{tag} = {min(eye.height for eye in eyes):.5f}")
            print(f"model_eye_width_{tag} = {min(eye.width for eye in eyes):.4f}")
            print(f"model_eye_width_estimate_{tag} = {min(eye.width_estimate for eye in eyes):.4f}")
            print(f"model_crosstalk_share_{tag} = {max(eye.crosstalk_share for eye in eyes):.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
