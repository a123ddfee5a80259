"""Switch and driver overstress measures"""

import pytest

from spice_measure import assemble, probes, measure_blocks, simulate


def run(tmp_path, omit=(), **values):
    return simulate(assemble("overstress_pairs.sp", "overstress.sp", omit=omit, **values), tmp_path)


def test_quiet_nets_read_half_the_supply(tmp_path):
    # every net at 0.9 V between rails of 1.8 V and 0 V
    result = run(tmp_path)
    assert not result.void, result.errors
    assert result.values("largest_mv") == [pytest.approx(900, abs=0.01)]
    assert result.values("headroom_mv") == [pytest.approx(900, abs=0.01)]
    assert result.values("stress_mv") == [pytest.approx(900, abs=0.01)]
    assert result.values("driver_kick_mv") == [pytest.approx(0, abs=0.01)]


SIDES = ("0p", "0n", "1p", "1n")


@pytest.mark.parametrize("side", [0, 1, 2, 3])
def test_each_switch_reads_its_own_gate(tmp_path, side):
    # gate 1.2 V above the input on this side and 1.0 V on its neighbour
    result = run(tmp_path, **{f"gate{SIDES[side]}": 1.2, f"gate{SIDES[side ^ 1]}": 1.0})
    assert not result.void, result.errors
    assert result.values("largest_mv") == [pytest.approx(1200, abs=0.01)]
    assert result.values("headroom_mv") == [pytest.approx(600, abs=0.01)]
    assert result.values("stress_mv") == [pytest.approx(1200, abs=0.01)]
    assert result.values("driver_kick_mv") == [pytest.approx(0, abs=0.01)]


@pytest.mark.parametrize("below, above", [(0.3, 0.2), (0.2, 0.3)])
def test_driver_kick_past_either_rail(tmp_path, below, above):
    # trkn1 dips below ground and trkm0 rises above the supply
    result = run(tmp_path, pulse_trkn1=-0.9 - below, pulse_trkm0=0.9 + above)
    assert not result.void, result.errors
    assert result.values("driver_kick_mv") == [pytest.approx(300, abs=0.01)]
    largest = 1800 + max(below, above) * 1000
    assert result.values("largest_mv") == [pytest.approx(largest, abs=0.01)]
    assert result.values("headroom_mv") == [pytest.approx(1800 - largest, abs=0.01)]
    assert result.values("stress_mv") == [pytest.approx(900, abs=0.01)]


NETS = ("gate", "top", "bottom", "lift", "stack", "keep")


def pulse_every_side(tmp_path, net, figure):
    # A pulse 1.2 V above mid-supply reads 1.2 V against a mid-supply terminal
    # and 2.1 V against ground, and a net that is not read leaves 0.9 V.
    for side in SIDES:
        result = run(tmp_path / side, **{f"{net}{side}": 1.2})
        assert not result.void, result.errors
        value = result.values(figure)
        assert value in ([pytest.approx(1200, abs=0.01)], [pytest.approx(2100, abs=0.01)]), \
            f"{net} on side {side}: {figure} {value}"


@pytest.mark.parametrize("net", NETS)
def test_each_inner_net_counts_in_stress(tmp_path, net):
    pulse_every_side(tmp_path, net, "stress_mv")


@pytest.mark.parametrize("net", NETS)
def test_each_inner_net_counts_in_largest(tmp_path, net):
    pulse_every_side(tmp_path, net, "largest_mv")


def test_each_missing_inner_net_fails(tmp_path):
    # leave out one inner net at a time, the others still driven
    nets = [net for net in probes(measure_blocks("overstress.sp")) if "." in net]
    assert len(nets) >= 30
    for net in nets:
        result = run(tmp_path / net, omit=(net,))
        assert result.void, f"{net} left out, run not void"
