#!/usr/bin/env python3
"""Buffer ringing after a charge kick"""

import os
import sys

import numpy as np

# kick instants of out0p, out0n, out1p, out1n, and the time each settles in
KICKS = (90e-9, 110e-9, 130e-9, 150e-9)
SETTLE = 19e-9

# a response that crosses the settled level by less than this share of its kick does not ring
CROSSING = 0.01


class RecordError(Exception):
    pass


def read_outputs(path):
    # wrdata pairs: time and value of each output in turn
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: not numeric: {error}") from None
    if data.shape[0] < 100 or data.shape[1] != 2 * len(KICKS):
        raise RecordError(f"{path}: expected {2 * len(KICKS)} columns of at least 100 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    if time[0] > KICKS[0] - 1e-9 or time[-1] < KICKS[-1] + SETTLE:
        raise RecordError(f"{path}: record from {time[0]:.3e} to {time[-1]:.3e} s misses a kick")
    return time, [data[:, 2 * index + 1] for index in range(len(KICKS))]


def ringing(time, value, kick_time):
    # kick, then the first dip past the settled level, then the rebound past it
    before = np.interp(kick_time - 0.1e-9, time, value)
    window = (time >= kick_time) & (time <= kick_time + SETTLE)
    trace = value[window]
    settled = trace[-1]
    peak_index = int(np.argmax(trace))
    kick = trace[peak_index] - before
    if kick <= 0:
        raise RecordError(f"no kick at {kick_time:.3e} s")
    dip_index = peak_index + int(np.argmin(trace[peak_index:]))
    undershoot = settled - trace[dip_index]
    if undershoot <= CROSSING * kick:
        return kick, 0.0
    rebound = np.max(trace[dip_index:]) - settled
    return kick, max(rebound, 0.0) / undershoot


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    print(f"ringing: reading {folder}", file=sys.stderr)
    try:
        time, outputs = read_outputs(os.path.join(folder, "ringing.txt"))
        for value, kick_time in zip(outputs, KICKS):
            kick, ratio = ringing(time, value, kick_time)
            print(f"kick_mv = {kick * 1e3:.4f}")
            print(f"ringing_pct = {ratio * 100:.3f}")
    except RecordError as error:
        print(f"ringing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
