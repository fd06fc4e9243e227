"""Datasheet plots, written as PNG files into doc/."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ourson import coefficients, fir, stream  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"


def response(path, weights=None):
    """Held FIR response of the committed weights against frequency."""
    weights = coefficients.load() if weights is None else weights
    freq = np.linspace(1e3, coefficients.CLOCK_HZ * 0.75, 4000)
    phase = np.exp(-2j * np.pi * np.outer(freq / coefficients.CLOCK_HZ, np.arange(weights.size)))
    gain = np.abs(phase @ weights) * np.abs(np.sinc(freq / coefficients.CLOCK_HZ)) / weights.sum()

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(freq / 1e6, 20 * np.log10(np.maximum(gain, 1e-9)), linewidth=1)
    axes.axvspan(coefficients.STOP_LOW_HZ / 1e6, coefficients.STOP_HIGH_HZ / 1e6, color="0.9")
    axes.axhline(-coefficients.stopband_db(weights), color="k", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, freq[-1] / 1e6)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"FIR with one-clock hold, {weights.sum()} units, stopband shaded")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def stream_samples(path, folder, label):
    """Transistor samples against the ideal quantized FIR for one stream run."""
    bits = stream.load_bits()
    ideal = fir.ideal_output(bits, coefficients.load())
    time_p, outp = fir.load_samples(Path(folder) / "outp.txt")
    time_n, outn = fir.load_samples(Path(folder) / "outn.txt")
    at = stream.sample_times(bits.size)
    measured = stream.sample(time_p, outp, at) - stream.sample(time_n, outn, at)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time_p * 1e6, outp - outn, linewidth=0.5, color="0.6", label="outp - outn")
    top.plot(at * 1e6, ideal, ".", markersize=3, label="ideal FIR")
    top.set_ylabel("output (V)")
    top.legend(loc="lower right", fontsize=8)
    top.set_title(f"Stream, whole circuit, {label}")
    top.grid(linewidth=0.3)
    bottom.plot(at * 1e6, 100 * (measured - ideal) / fir.FULL_SCALE_V, ".", markersize=3)
    bottom.set_ylabel("error (% of FS)")
    bottom.set_xlabel("time (us)")
    bottom.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stream", type=Path, help="folder of a finished stream run")
    parser.add_argument("--label", default="tt")
    args = parser.parse_args(argv)
    response(DOC / "fir_response.png")
    if args.stream:
        stream_samples(DOC / f"stream_{args.label}.png", args.stream, args.label)


if __name__ == "__main__":
    main()
