# Model plots

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"


def _save(figure, path):
    """Write a figure and report its size."""
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return path


def channel_loss(path=None):
    """Insertion loss of each mode and of the clock line, matched at both ends, 0 to 20 GHz."""
    from model import channel

    path = Path(path) if path else PLOTS / "channel_loss.png"
    freqs = np.linspace(0.05e9, 20e9, 400)
    _, gamma = channel.modal(freqs)
    series, shunt = channel.per_unit(freqs)
    clock = np.sqrt(series[:, channel.CLOCK, channel.CLOCK] * shunt[:, channel.CLOCK, channel.CLOCK])
    to_db = -20 / np.log(10) * channel.LENGTH

    # plot the loss curves
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for k in (0, 1, 2):
        label = "t1, t3" if k == 1 else channel.MODES[k]
        axes.plot(freqs / 1e9, gamma[:, k].real * to_db, label=label)
    axes.plot(freqs / 1e9, clock.real * to_db, "k--", label="clock line")
    axes.axvline(8, color="0.7", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss over 30 mm (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    axes.set_title("Channel loss (model, matched ends)")
    figure.tight_layout()

    return _save(figure, path)


def model_eyes(path=None, rscale=1.0):
    """Decoded eyes of a PRBS7 replay with the peak-distortion bound, modal and diagonal 70 ohm terminations."""
    from matplotlib.collections import LineCollection

    from model import measure, pda

    path = Path(path) if path else PLOTS / "model_eyes.png"
    bits = measure.prbs7_streams(254)
    span = np.arange(-pda.SAMPLES_PER_UI, pda.SAMPLES_PER_UI + 1)
    inner = np.arange(-(pda.SAMPLES_PER_UI // 2), pda.SAMPLES_PER_UI // 2 + 1)
    step = pda.UI / pda.SAMPLES_PER_UI
    figure, axes = plt.subplots(2, 4, figsize=(10, 5), dpi=80, sharex=True)
    for row, rx in enumerate(("modal", "diagonal70")):
        print(f"replaying PRBS7 with the {rx} termination at rscale {rscale:g}", flush=True)
        responses = pda.pulse_responses(rx=rx, rscale=rscale, cscale=pda.CORNER_CSCALE.get(rscale))
        _, waves = pda.replay(responses, bits)
        for bit in range(4):
            axis = axes[row, bit]
            eye = pda.peak_distortion(responses, bit)
            best = int(round(eye.best_time / step))

            # fold the second PRBS period onto two UI around the sampling time
            traces = [np.column_stack([span / pda.SAMPLES_PER_UI,
                                       waves[bit, (best + n * pda.SAMPLES_PER_UI + span) % waves.shape[1]] * 1e3])
                      for n in range(127, 240)]
            # Draw the traces without antialiasing to keep the PNG small.
            axis.add_collection(LineCollection(traces, colors="#6baed6", linewidths=0.6, antialiaseds=False))

            # overlay the peak-distortion bound
            half = pda.half_eye(pda.distortion(responses, bit))[best + inner]
            bound = np.where(half > 0, half, np.nan) * 1e3
            axis.plot(inner / pda.SAMPLES_PER_UI, bound, color="tab:red", linewidth=1.0)
            axis.plot(inner / pda.SAMPLES_PER_UI, -bound, color="tab:red", linewidth=1.0)

            # label the panel
            limit = 1.15 * np.abs(waves[bit]).max() * 1e3
            axis.axhline(0.0, color="black", linewidth=0.5)
            axis.set_xlim(-1, 1)
            axis.set_ylim(-limit, limit)
            axis.set_title(f"{rx} bit {bit}: {eye.height * 1e3:.0f} mV, {eye.width:.2f} UI", fontsize=8)
            axis.tick_params(labelsize=7)
            if row == 1:
                axis.set_xlabel("time from sampling point (UI)", fontsize=7)
            if bit == 0:
                axis.set_ylabel("decoded bit (mV)", fontsize=7)
    figure.suptitle(f"Decoded eyes, PRBS7 replay and peak-distortion bound (model, rscale {rscale:g})", fontsize=9)
    figure.tight_layout()

    return _save(figure, path)


def main(argv):
    plots = {"channel": channel_loss, "model_eyes": model_eyes}
    names = argv or list(plots)
    for name in names:
        if name not in plots:
            raise SystemExit(f"unknown plot {name!r}; choose from {', '.join(plots)}")
        plots[name]()


if __name__ == "__main__":
    main(sys.argv[1:])
