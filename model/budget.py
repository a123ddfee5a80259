#!/usr/bin/env python3
"""Two-channel interleaving error budget"""

import cmath
import csv
import math
import sys

FIELDS = ("channel", "gain", "offset_v", "delay_s", "tau_s")


class BudgetError(Exception):
    pass


def response(frequency, channel):
    # gain, sampling delay and first-order track bandwidth of one channel
    # A channel that samples later by its delay leads in phase, while its
    # bandwidth lags, so a delay equal to the time constant cancels it.
    return (channel["gain"] * cmath.exp(2j * math.pi * frequency * channel["delay_s"])
            / (1 + 2j * math.pi * frequency * channel["tau_s"]))


def image_ratio(frequency, first, second):
    # image at fs/2 - f against the signal, as an amplitude ratio
    h0 = response(frequency, first)
    h1 = response(frequency, second)
    return abs(h0 - h1) / abs(h0 + h1)


def half_rate_tone(first, second):
    # fs/2 tone from the offsets, in volts
    return abs(first["offset_v"] - second["offset_v"]) / 2


def mismatch_snr_db(frequency, first, second):
    # gain, timing and bandwidth mismatch only; offsets are left out
    ratio = image_ratio(frequency, first, second)
    if ratio == 0:
        return math.inf
    return -20 * math.log10(ratio)


def image_dbc(frequency, first, second):
    return -mismatch_snr_db(frequency, first, second)


def write_record(path, channels):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for index, channel in enumerate(channels):
            writer.writerow([index] + [repr(channel[name]) for name in FIELDS[1:]])


def read_record(path):
    # two channels, in order, every field a finite number
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    if not rows or tuple(rows[0]) != FIELDS:
        raise BudgetError(f"{path}: header is not {','.join(FIELDS)}")
    if len(rows) != 3:
        raise BudgetError(f"{path}: expected two channel rows, found {len(rows) - 1}")
    channels = []
    for expected, row in enumerate(rows[1:]):
        if len(row) != len(FIELDS):
            raise BudgetError(f"{path}: channel row {expected} has {len(row)} fields")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise BudgetError(f"{path}: channel row {expected} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise BudgetError(f"{path}: channel row {expected} is not finite")
        if values[0] != expected:
            raise BudgetError(f"{path}: channel {values[0]:g} where {expected} was expected")
        channel = dict(zip(FIELDS[1:], values[1:]))
        if channel["gain"] <= 0 or channel["tau_s"] < 0:
            raise BudgetError(f"{path}: channel {expected} has a gain or time constant out of range")
        channels.append(channel)
    return channels


def main():
    if len(sys.argv) != 3:
        print("usage: budget.py RECORD FREQUENCY_HZ", file=sys.stderr)
        return 2
    try:
        first, second = read_record(sys.argv[1])
        frequency = float(sys.argv[2])
    except (BudgetError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"image_model_dbc = {image_dbc(frequency, first, second):.4f}")
    print(f"snr_db = {mismatch_snr_db(frequency, first, second):.4f}")
    print(f"half_rate_tone_mv = {half_rate_tone(first, second) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
