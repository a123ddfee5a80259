#!/usr/bin/env python3
"""Output noise estimate per channel"""

import math
import os
import re
import sys

from spectrum import run_folder

BOLTZMANN = 1.380649e-23
LINE = re.compile(r"^\s*(hold_cap_ff|buffer_noise_uv)\s*=\s*(\S+)\s*$")


class LogError(Exception):
    pass


def read_log(path):
    # the hold capacitance once, the buffer noise once per channel
    if not os.path.isfile(path):
        raise LogError(f"{path}: missing")
    values = {"hold_cap_ff": [], "buffer_noise_uv": []}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise LogError(f"{match.group(1)}: not a number: {match.group(2)!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise LogError(f"{match.group(1)}: not a positive number: {value}")
            values[match.group(1)].append(value)
    if len(values["hold_cap_ff"]) != 1:
        raise LogError(f"expected one hold_cap_ff, found {len(values['hold_cap_ff'])}")
    if len(values["buffer_noise_uv"]) != 2:
        raise LogError(f"expected two buffer_noise_uv, found {len(values['buffer_noise_uv'])}")
    return values["hold_cap_ff"][0] * 1e-15, values["buffer_noise_uv"]


def total_noise(hold_cap, buffer_uv, temperature_c):
    # kT/C of both hold capacitors, differential, plus the buffer
    sampled = 2 * BOLTZMANN * (temperature_c + 273.15) / hold_cap
    return math.sqrt(sampled + (buffer_uv * 1e-6) ** 2) * 1e6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    temperature = os.environ.get("SIGNOFF_TEMP")
    print(f"noise: reading {folder}", file=sys.stderr)
    try:
        if temperature is None:
            raise LogError("SIGNOFF_TEMP is not set")
        hold_cap, buffer_noise = read_log(os.path.join(folder, "run.log"))
        for value in buffer_noise:
            print(f"noise_uv = {total_noise(hold_cap, value, float(temperature)):.3f}")
    except (LogError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
