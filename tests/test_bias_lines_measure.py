"""Replica bias measure"""

import pytest

from spice_measure import assemble, measure_blocks, probes, simulate

SIDES = ("fold0p", "fold0n", "fold1p", "fold1n")


def run(tmp_path, omit=(), **values):
    return simulate(assemble("bias_lines_levels.sp", "bias_lines.sp", omit=omit, **values), tmp_path)


@pytest.mark.parametrize("side", SIDES)
def test_each_side_counts(tmp_path, side):
    # one folding node 4 mV above the replica, the others on it
    result = run(tmp_path, **{side: 0.170})
    assert not result.void, result.errors
    assert result.values("replica_mv") == [pytest.approx(166.0, abs=1e-6)]
    assert result.values("replica_error_mv") == [pytest.approx(4.0, abs=1e-6)]


@pytest.mark.parametrize("first, second", [(0.169, 0.161), (0.161, 0.169)])
def test_largest_difference_of_either_sign(tmp_path, first, second):
    # 3 mV above and 5 mV below, in both orders
    result = run(tmp_path, fold0p=first, fold1n=second)
    assert not result.void, result.errors
    expected = max(abs(first - 0.166), abs(second - 0.166)) * 1e3
    assert result.values("replica_error_mv") == [pytest.approx(expected, abs=1e-6)]


def test_every_folding_node_is_read():
    nets = probes(measure_blocks("bias_lines.sp"))
    assert sum(net.endswith(".fp") or net.endswith(".fn") for net in nets) == 4
    assert any(net.endswith("xbias.vrep") for net in nets)


def test_missing_node_fails(tmp_path):
    # a folding node that the netlist does not have voids the run
    for net in [net for net in probes(measure_blocks("bias_lines.sp")) if "xbuf" in net]:
        result = run(tmp_path / net.replace(".", "_"), omit=(net,))
        assert result.void or not result.values("replica_error_mv"), net
