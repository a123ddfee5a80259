#!/usr/bin/env python3
"""Buffer ringing after a charge kick"""

import os
import sys

import numpy as np

# kick instants of out0p, out0n, out1p, out1n, and the window read after each
KICKS = (100e-9, 120e-9, 140e-9, 160e-9)
WINDOW = 18e-9

# drift of the kicked output over this time before its kick
BEFORE = 8e-9

# an extremum smaller than this share of the kick is numerical noise, not ringing
FLOOR = 0.002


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
    if time[0] > KICKS[0] - BEFORE or time[-1] < KICKS[-1] + WINDOW:
        raise RecordError(f"{path}: record from {time[0]:.3e} to {time[-1]:.3e} s misses a kick")
    return time, [data[:, 2 * index + 1] for index in range(len(KICKS))]


def extrema(trace):
    # indices where the slope changes sign
    slope = np.sign(np.diff(trace))
    slope[slope == 0] = 1
    return np.nonzero(slope[1:] != slope[:-1])[0] + 1


def ringing(time, kicked, still, kick_time):
    # the kick's own response, with the unkicked run subtracted
    response = kicked - still
    window = (time >= kick_time) & (time <= kick_time + WINDOW)
    trace = response[window]
    peak_index = int(np.argmax(np.abs(trace)))
    kick = trace[peak_index]
    if kick <= 0:
        raise RecordError(f"no upward kick at {kick_time:.3e} s (peak {kick:.3e} V)")

    # drift of the kicked output before its kick
    quiet = (time >= kick_time - BEFORE) & (time < kick_time)
    drift = float(np.ptp(kicked[quiet]))

    # undershoot and rebound, the first two extrema after the peak
    # For the loop's complex pole pair the response after the jump is
    # exp(-sigma t) cos(omega t + phi), whose successive extrema shrink by
    # exp(-pi zeta / sqrt(1 - zeta^2)), 8.8 % at zeta 0.61 (60 degrees of phase margin).
    after = trace[peak_index:]
    turns = [index for index in extrema(after) if abs(after[index]) > FLOOR * kick]
    undershoot = next((after[index] for index in turns if after[index] < 0), None)
    if undershoot is None:
        return kick, drift, 0.0
    first = next(index for index in turns if after[index] < 0)
    rebound = next((after[index] for index in turns if index > first and after[index] > 0), 0.0)
    return kick, drift, rebound / -undershoot


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    print(f"ringing: reading {folder}", file=sys.stderr)
    try:
        time, kicked = read_outputs(os.path.join(folder, "ringing_kicked.txt"))
        still_time, still = read_outputs(os.path.join(folder, "ringing_still.txt"))
        if still_time.shape != time.shape or np.any(np.abs(still_time - time) > 1e-15):
            raise RecordError("the kicked and unkicked runs have different time points")
        for kicked_value, still_value, kick_time in zip(kicked, still, KICKS):
            kick, drift, ratio = ringing(time, kicked_value, still_value, kick_time)
            print(f"kick_mv = {kick * 1e3:.4f}")
            print(f"drift_pct = {drift / kick * 100:.3f}")
            print(f"ringing_pct = {ratio * 100:.3f}")
    except RecordError as error:
        print(f"ringing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
