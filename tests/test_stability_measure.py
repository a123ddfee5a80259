"""Buffer loop stability measures"""

import math

import pytest

from spice_measure import assemble, simulate

GAIN = 1000
POLE = 100e3


def crossing(gain, first, second):
    # unity-gain frequency and phase margin of a two-pole loop
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    squared = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    frequency = math.sqrt(squared)
    return frequency, 180 - math.degrees(math.atan(frequency / first) + math.atan(frequency / second))


def run(tmp_path, **values):
    return simulate(assemble("stability_loops.sp", "stability.sp", **values), tmp_path)


@pytest.mark.parametrize("poles", [(150e6, 70.7e6), (70.7e6, 150e6)])
def test_each_loop_keeps_its_own_margin(tmp_path, poles):
    # second poles for margins near 60 and 45 degrees, positive loop first
    result = run(tmp_path, gain_p=GAIN, pole1_p=POLE, pole2_p=poles[0], gain_n=GAIN, pole1_n=POLE, pole2_n=poles[1])
    assert not result.void, result.errors
    expected = [crossing(GAIN, POLE, pole) for pole in poles]
    assert result.values("crossover_mhz") == [pytest.approx(frequency / 1e6, rel=5e-4) for frequency, _ in expected]
    assert result.values("phase_margin_deg") == [pytest.approx(margin, abs=0.05) for _, margin in expected]


@pytest.mark.parametrize("side", ["p", "n"])
def test_loop_below_unity_gain_fails(tmp_path, side):
    # no crossover, so neither figure of this loop may be printed
    result = run(tmp_path, **{f"gain_{side}": 0.5})
    assert result.void or len(result.values("phase_margin_deg")) < 2
