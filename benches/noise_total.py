#!/usr/bin/env python3
"""Output noise estimate per channel"""

import math
import os
import re
import sys

from spectrum import run_folder

BOLTZMANN = 1.380649e-23
NAMES = ("hold_cap_ff", "buffer_noise_uv", "buffer_gain", "track_noise_uv", "poly_ohm", "poly_density")
PER_CHANNEL = ("buffer_noise_uv", "buffer_gain", "track_noise_uv")
LINE = re.compile(r"^\s*(" + "|".join(NAMES) + r")\s*=\s*(\S*)\s*$")
THERMAL_TOLERANCE = 0.01


class LogError(Exception):
    pass


def read_values(path):
    # every named value in the order printed
    if not os.path.isfile(path):
        raise LogError(f"{path}: missing")
    values = {name: [] for name in NAMES}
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
    return values


def read_log(path):
    # the hold capacitance once, the rest once per channel
    values = read_values(path)
    if len(values["hold_cap_ff"]) != 1:
        raise LogError(f"expected one hold_cap_ff, found {len(values['hold_cap_ff'])}")
    for name in PER_CHANNEL:
        if len(values[name]) != 2:
            raise LogError(f"expected two {name}, found {len(values[name])}")
    for gain in values["buffer_gain"]:
        if gain > 1:
            raise LogError(f"buffer_gain above 1 from a follower: {gain}")
    return values


def thermal_ratios(ohms, densities, temperature_c):
    # each lone resistor's noise power against 4kTR
    if not ohms:
        raise LogError("no lone poly resistor was read")
    if len(ohms) != len(densities):
        raise LogError(f"{len(ohms)} poly_ohm against {len(densities)} poly_density")
    kelvin = temperature_c + 273.15
    return [density**2 / (4 * BOLTZMANN * kelvin * ohm) for ohm, density in zip(ohms, densities)]


def check_thermal(ratios):
    # a silent or doubled resistor noise fails the estimate
    for index, ratio in enumerate(ratios):
        if abs(ratio - 1) > THERMAL_TOLERANCE:
            raise LogError(f"lone poly resistor {index}: noise is {ratio:.4f} of 4kTR")


def total_noise(hold_cap, buffer_uv, track_uv, temperature_c):
    # kT/C of both hold capacitors, differential, the buffer in hold and its sampled track noise
    sampled = 2 * BOLTZMANN * (temperature_c + 273.15) / hold_cap
    return math.sqrt(sampled + (buffer_uv * 1e-6) ** 2 + (track_uv * 1e-6) ** 2) * 1e6


def main():
    folder = run_folder("noise")
    temperature = os.environ.get("SIGNOFF_TEMP")
    try:
        if temperature is None:
            raise LogError("SIGNOFF_TEMP is not set")
        values = read_log(os.path.join(folder, "run.log"))
        ratios = thermal_ratios(values["poly_ohm"], values["poly_density"], float(temperature))
        for ratio in ratios:
            print(f"poly_noise_ratio = {ratio:.5f}")
        check_thermal(ratios)
        hold_cap = values["hold_cap_ff"][0] * 1e-15
        # refer the sampled track noise through the buffer
        track = [noise * gain for noise, gain in zip(values["track_noise_uv"], values["buffer_gain"])]
        for value in track:
            print(f"track_output_uv = {value:.3f}")
        for buffer, sampled in zip(values["buffer_noise_uv"], track):
            print(f"noise_uv = {total_noise(hold_cap, buffer, sampled, float(temperature)):.3f}")
    except (LogError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
