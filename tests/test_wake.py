"""Wake-up time tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402
import wake  # noqa: E402

ENABLE = 15e-9
FIRST = 50e-9
PERIOD = 10e-9


def settling(errors):
    # channel k's n-th sample carries errors[k] * 0.5**n
    samples = []
    for index in range(40):
        channel = index % 2
        samples.append(0.3 + errors[channel] * 0.5 ** (index // 2))
    return np.array(samples)


@pytest.mark.parametrize("slow", [0, 1])
def test_slower_channel_sets_wake(slow):
    errors = [0.0, 0.0]
    errors[slow] = 0.1
    errors[1 - slow] = 0.004
    samples = settling(errors)
    # 0.1 * 0.5**n falls to 1 mV or below at n = 7
    expected = FIRST + PERIOD * (2 * 7 + slow) - ENABLE
    assert wake.wake_time(ENABLE, FIRST, PERIOD, samples) == pytest.approx(expected)


def test_settled_from_the_start():
    samples = settling([0.0, 0.0])
    assert wake.wake_time(ENABLE, FIRST, PERIOD, samples) == pytest.approx(FIRST + PERIOD - ENABLE)


def test_late_glitch_counts():
    samples = settling([0.0, 0.0])
    samples[21] += 0.002
    assert wake.wake_time(ENABLE, FIRST, PERIOD, samples) == pytest.approx(FIRST + 23 * PERIOD - ENABLE)


def test_unsettled_record_fails():
    samples = settling([0.0, 0.0])
    samples[-1] += 0.01
    with pytest.raises(spectrum.RecordError):
        wake.wake_time(ENABLE, FIRST, PERIOD, samples)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["wake.py", str(tmp_path)])
    assert wake.main() == 1
