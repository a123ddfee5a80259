#!/usr/bin/env python3
"""Datasheet plots from a signoff run"""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spectrum  # noqa: E402

SIZE = (6.0, 3.4)


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {path}")


def interleaved_spectrum(run, path, source):
    # the 256-sample interleaved record at tt, in dB against the fundamental
    sample_rate, input_frequency, samples = spectrum.read_record(os.path.join(run, "interleave", "tt"))
    _, power = spectrum.bin_powers(samples)
    length = len(samples)
    cycles = int(round(input_frequency / sample_rate * length))
    fundamental = spectrum.signal_bin(length, cycles)
    image = spectrum.signal_bin(length, length // 2 - cycles)
    level = 10 * np.log10(np.maximum(power / power[fundamental], 1e-16))
    frequency = np.arange(len(power)) * sample_rate / length / 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency, level, lw=0.8)
    axes.annotate("image", (frequency[image], level[image]), xytext=(0, 12), textcoords="offset points",
                  ha="center", fontsize=7, arrowprops={"arrowstyle": "-", "lw": 0.5})
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_ylim(-140, 5)
    axes.set_title("Interleaved spectrum, fin = 44.9 MHz, fs = 100 MS/s, tt", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, path, source)


def track_steps(run, path, source):
    # each channel's hold node after a 10 mV step while it tracks, at tt
    data = np.loadtxt(os.path.join(run, "bandwidth", "tt", "track_step.txt"), ndmin=2)
    figure, axes = plt.subplots(figsize=SIZE)
    for channel, start in ((0, 120.01e-9), (1, 150.01e-9)):
        time, value = data[:, 2 * channel], data[:, 2 * channel + 1]
        before = np.interp(start - 0.1e-9, time, value)
        after = np.interp(start + 9.9e-9, time, value)
        window = (time >= start - 0.2e-9) & (time <= start + 1.5e-9)
        axes.plot((time[window] - start) * 1e12, (value[window] - before) / (after - before),
                  lw=1.0, label=f"channel {channel}")
    axes.axhline(1 - math.exp(-1), color="grey", lw=0.5, ls=":")
    axes.set_xlabel("Time after the input step (ps)")
    axes.set_ylabel("Hold node, share of the step")
    axes.set_title("Track step at the hold capacitors, tt", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, path, source)


def noise_density(run, path, source):
    # channel 0's buffer output noise density in hold, at tt
    data = np.loadtxt(os.path.join(run, "noise", "tt", "noise_density.txt"), ndmin=2)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(data[:, 0], data[:, 1] * 1e9, lw=1.0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.set_title("Buffer output noise density in hold, differential, tt", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    save(figure, path, source)


def main():
    if len(sys.argv) != 3:
        print("usage: plots.py RUN_SPEC_FOLDER SOURCE", file=sys.stderr)
        return 2
    run, source = sys.argv[1:]
    print(f"plots: reading {run}", file=sys.stderr)
    try:
        interleaved_spectrum(run, os.path.join(ROOT, "doc", "spectrum.png"), source)
        track_steps(run, os.path.join(ROOT, "doc", "track_step.png"), source)
        noise_density(run, os.path.join(ROOT, "doc", "noise_density.png"), source)
    except (OSError, ValueError, spectrum.RecordError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
