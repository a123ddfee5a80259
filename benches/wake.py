#!/usr/bin/env python3
"""Wake-up time from enable"""

import os
import sys

import numpy as np

from spectrum import RecordError, read_column, run_folder

TOLERANCE = 1e-3
SETTLED_SAMPLES = 4


def wake_time(enable, first_read, period, samples):
    # each channel against its own settled value
    times = first_read + period * np.arange(len(samples))
    worst = 0.0
    for channel in (0, 1):
        values = samples[channel::2]
        channel_times = times[channel::2]
        if len(values) < 2 * SETTLED_SAMPLES:
            raise RecordError("record too short to judge settling")
        tail = values[-SETTLED_SAMPLES:]
        if tail.max() - tail.min() > TOLERANCE / 4:
            raise RecordError(f"channel {channel} has not settled by the end of the record")
        settled = tail.mean()
        outside = np.nonzero(np.abs(values - settled) > TOLERANCE)[0]
        first = 0 if len(outside) == 0 else outside[-1] + 1
        worst = max(worst, channel_times[first] - enable)
    return worst


def main():
    folder = run_folder("wake")
    try:
        enable, first_read, period, count = read_column(os.path.join(folder, "record.txt"), 4)
        samples = read_column(os.path.join(folder, "samples.txt"), int(count))
        wake = wake_time(enable, first_read, period, samples)
    except RecordError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"wake_ns = {wake * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
