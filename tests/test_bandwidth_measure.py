"""Track bandwidth measures"""

import math

import pytest

from spice_measure import assemble, simulate


def run(tmp_path, **values):
    return simulate(assemble("bandwidth_steps.sp", "bandwidth.sp", **values), tmp_path)


@pytest.mark.parametrize("taus", [(100, 80), (80, 100)])
def test_bandwidth_of_each_channel(tmp_path, taus):
    # a step that reaches 63.21 % after tau is a pole at 1/(2 pi tau)
    result = run(tmp_path, tau0=f"{taus[0]}p", tau1=f"{taus[1]}p")
    assert not result.void, result.errors
    expected = [1 / (2 * math.pi * tau * 1e-12) / 1e9 for tau in taus]
    assert result.values("f3db_ghz") == [pytest.approx(value, rel=1e-5) for value in expected]


@pytest.mark.parametrize("size", [-10e-3, 20e-3])
def test_step_size_and_sign_leave_the_bandwidth(tmp_path, size):
    result = run(tmp_path, step0=size, step1=size)
    assert not result.void, result.errors
    expected = [1 / (2 * math.pi * tau) / 1e9 for tau in (100e-12, 80e-12)]
    assert result.values("f3db_ghz") == [pytest.approx(value, rel=1e-5) for value in expected]


@pytest.mark.parametrize("channel", [0, 1])
def test_channel_without_a_step_fails(tmp_path, channel):
    result = run(tmp_path, **{f"step{channel}": 0})
    assert result.void or len(result.values("f3db_ghz")) < 2


def test_short_record_fails(tmp_path):
    # the run ends before channel 1's settled read
    text = assemble("bandwidth_steps.sp", "bandwidth.sp")
    assert text.count("tran 0.1n 161n 100n 20p") == 1
    result = simulate(text.replace("tran 0.1n 161n 100n 20p", "tran 0.1n 155n 100n 20p"), tmp_path)
    assert result.void or len(result.values("f3db_ghz")) < 2
