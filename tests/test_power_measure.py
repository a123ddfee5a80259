"""Interleaved record power measure"""

import pytest

from spice_measure import assemble, simulate


def deck(**values):
    return assemble("interleave_supply.sp", "interleave.sp", **values)


@pytest.mark.parametrize("supply, load", [(1.8, 3e-3), (1.62, 4.5e-3)])
def test_power_over_the_record(tmp_path, supply, load):
    # the load current inside the record times the supply
    result = simulate(deck(vdd=supply, load=load), tmp_path)
    assert not result.void, result.errors
    assert result.values("power_mw") == [pytest.approx(supply * load * 1e3, rel=1e-4)]


@pytest.mark.parametrize("stop", ["2000n", "200n"])
def test_short_record_fails(tmp_path, stop):
    # the run ends inside the record, or before it starts
    text = deck()
    assert text.count("tran 0.1n 2806n") == 1
    result = simulate(text.replace("tran 0.1n 2806n", f"tran 0.1n {stop}"), tmp_path)
    assert result.void or not result.values("power_mw")
