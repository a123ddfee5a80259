#!/usr/bin/env python3
"""Interleaved record spectrum"""

import math
import os
import sys

import numpy as np


class RecordError(Exception):
    pass


def read_column(path, count=None):
    # read the value column of an ngspice wrdata file
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise RecordError(f"{path}:{number}: expected two columns, got {len(fields)}")
            try:
                value = float(fields[1])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {fields[1]!r}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: not finite")
            values.append(value)
    if count is not None and len(values) != count:
        raise RecordError(f"{path}: {len(values)} values, expected {count}")
    if not values:
        raise RecordError(f"{path}: empty")
    return np.array(values)


def read_record(folder):
    # read the record's definition, then its samples
    definition = read_column(os.path.join(folder, "record.txt"), 3)
    sample_rate, input_frequency, length = definition
    if length != int(length) or length < 8 or int(length) % 2:
        raise RecordError(f"record length {length} is not an even count")
    length = int(length)
    cycles = input_frequency / sample_rate * length
    if abs(cycles - round(cycles)) > 1e-6:
        raise RecordError(f"record is not coherent: {cycles} cycles")
    samples = read_column(os.path.join(folder, "samples.txt"), length)
    return sample_rate, input_frequency, samples


def bin_powers(samples):
    spectrum = np.fft.rfft(samples) / len(samples)
    power = np.abs(spectrum) ** 2
    power[1:-1] *= 2
    return spectrum, power


def signal_bin(length, cycles):
    # fold the input onto the record's own Nyquist band
    folded = cycles % length
    return min(folded, length - folded)


def interleaved_figures(sample_rate, input_frequency, samples):
    length = len(samples)
    cycles = int(round(input_frequency / sample_rate * length))
    fundamental = signal_bin(length, cycles)
    image = signal_bin(length, length // 2 - cycles)
    spectrum, power = bin_powers(samples)
    if power[fundamental] <= 0:
        raise RecordError("no signal in the record")

    # sinad over every bin but dc and the fundamental
    noise = power[1:].sum() - power[fundamental]
    sinad = 10 * math.log10(power[fundamental] / max(noise, 1e-30))
    image_dbc = 10 * math.log10(max(power[image], 1e-30) / power[fundamental])

    # aperture from the fundamental's phase
    phase = np.angle(spectrum[fundamental]) + math.pi / 2
    if cycles > length // 2:
        phase = -phase
    period = 1.0 / input_frequency
    delay = phase / (2 * math.pi * input_frequency)
    delay = (delay + period / 2) % period - period / 2
    return {"sinad_db": sinad, "image_dbc": image_dbc, "aperture_ps": delay * 1e12}


def channel_sfdr(sample_rate, input_frequency, samples):
    # every other sample, at half the rate
    length = len(samples)
    cycles = int(round(input_frequency / sample_rate * length))
    fundamental = signal_bin(length, cycles)
    _, power = bin_powers(samples)
    spurs = power.copy()
    spurs[0] = 0
    spurs[fundamental] = 0
    return 10 * math.log10(power[fundamental] / max(spurs.max(), 1e-30))


def channel_harmonic(sample_rate, input_frequency, samples, order):
    # a harmonic folded into the channel's own band, against the fundamental
    length = len(samples)
    cycles = int(round(input_frequency / sample_rate * length))
    fundamental = signal_bin(length, cycles)
    harmonic = signal_bin(length, order * cycles)
    if harmonic in (0, fundamental):
        raise RecordError(f"harmonic {order} falls on bin {harmonic}")
    _, power = bin_powers(samples)
    return 10 * math.log10(max(power[harmonic], 1e-30) / power[fundamental])


def hold_h3(folder):
    # third harmonic of each channel's hold node, sampled where its SAR reads
    sample_rate, input_frequency, samples = read_record(folder)
    holds = read_column(os.path.join(folder, "holds.txt"), len(samples))
    return [channel_harmonic(sample_rate / 2, input_frequency, holds[channel::2], 3) for channel in (0, 1)]


def run_folder(script):
    # the run's folder from the command line, else signoff's
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"{script}: reading {folder}", file=sys.stderr)
    return folder


def figures(folder):
    sample_rate, input_frequency, samples = read_record(folder)
    result = interleaved_figures(sample_rate, input_frequency, samples)
    result["sfdr_dbc"] = [channel_sfdr(sample_rate / 2, input_frequency, samples[channel::2])
                          for channel in (0, 1)]
    return result


def main():
    folder = run_folder("spectrum")
    try:
        result = figures(folder)
        result["hold_h3_dbc"] = hold_h3(folder)
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name in ("sinad_db", "image_dbc", "aperture_ps"):
        print(f"{name} = {result[name]:.4f}")
    for value in result["sfdr_dbc"]:
        print(f"sfdr_dbc = {value:.4f}")
    for value in result["hold_h3_dbc"]:
        print(f"hold_h3_dbc = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
