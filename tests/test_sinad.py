"""Interleaved record SINAD"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402

RATE = 100e6
LENGTH = 256
CYCLES = 115
AMPLITUDE = 0.5


def signal(gains=(1.0, 1.0), delays=(0.0, 0.0)):
    # two channels taking turns on a coherent sine
    index = np.arange(LENGTH)
    gain = np.where(index % 2, gains[1], gains[0])
    delay = np.where(index % 2, delays[1], delays[0])
    return AMPLITUDE * gain * np.sin(2 * math.pi * CYCLES / LENGTH * index + 2 * math.pi * CYCLES / LENGTH * RATE * delay)


def sinad(samples):
    return spectrum.interleaved_figures(RATE, CYCLES / LENGTH * RATE, samples)["sinad_db"]


@pytest.mark.parametrize("alpha", [0.01, -0.02])
def test_gain_mismatch_image_sets_sinad(alpha):
    # the image alone, alpha / (2 + alpha) of the fundamental
    assert sinad(signal(gains=(1.0, 1.0 + alpha))) == pytest.approx(20 * math.log10(abs((2 + alpha) / alpha)), abs=0.01)


def test_skew_image_sets_sinad():
    skew = 5e-12
    expected = -20 * math.log10(math.tan(math.pi * CYCLES / LENGTH * RATE * skew))
    assert sinad(signal(delays=(0.0, skew))) == pytest.approx(expected, abs=0.01)


def test_every_spur_bin_counts():
    # a tone 60 dB below the signal in each bin but dc and the fundamental
    index = np.arange(LENGTH)
    for spur in range(1, LENGTH // 2 + 1):
        if spur == CYCLES:
            continue
        if spur == LENGTH // 2:
            # an fs/2 tone has the power of its square, a sine's is half of it
            tone = 0.5e-3 / math.sqrt(2) * np.cos(math.pi * index)
        else:
            tone = 0.5e-3 * np.sin(2 * math.pi * spur / LENGTH * index + 0.3)
        assert sinad(signal() + tone) == pytest.approx(60.0, abs=0.01), f"spur in bin {spur}"


def test_two_spurs_add_in_power():
    index = np.arange(LENGTH)
    tones = sum(0.5e-3 * np.sin(2 * math.pi * spur / LENGTH * index) for spur in (13, 90))
    assert sinad(signal() + tones) == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)
