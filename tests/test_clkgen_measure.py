"""Phase generator race and runt measures"""

import pytest

from spice_measure import assemble, simulate

RACES = ("a", "b", "c", "d")
RUNTS = ("reset0", "reset1", "hold0", "hold1")


def run(tmp_path, **values):
    return simulate(assemble("clkgen_edges.sp", "clkgen.sp", **values), tmp_path)


@pytest.mark.parametrize("shortest", RACES)
def test_race_is_the_shortest_of_four(tmp_path, shortest):
    # every other race is longer, in a different order each time
    delays = dict(zip(RACES, (200, 260, 230, 290)))
    delays[shortest] = 120
    result = run(tmp_path, **{f"delay_{name}": f"{delay}p" for name, delay in delays.items()})
    assert not result.void, result.errors
    for name, delay in delays.items():
        assert result.values(f"race_{name}") == [pytest.approx(delay * 1e-12, abs=0.1e-12)], name
    assert result.values("race_ps") == [pytest.approx(120, abs=0.1)]


@pytest.mark.parametrize("largest", RUNTS)
def test_runt_is_the_largest_of_four(tmp_path, largest):
    heights = dict(zip(RUNTS, (40, 30, 60, 50)))
    heights[largest] = 80
    result = run(tmp_path, **{f"glitch_{name}": f"{height}m" for name, height in heights.items()})
    assert not result.void, result.errors
    for name, height in heights.items():
        assert result.values(f"runt_{name}") == [pytest.approx(height * 1e-3, abs=1e-6)], name
    assert result.values("runt_mv") == [pytest.approx(80, abs=0.01)]


def test_hold_window_opens_after_the_sampling_edge(tmp_path):
    # the fall passes a tenth of 1.8 V 90 ps after it starts
    result = run(tmp_path, done0="41n", done1="52n")
    assert not result.void, result.errors
    assert result.values("done0") == [pytest.approx(41.09e-9, abs=1e-12)]
    assert result.values("done1") == [pytest.approx(52.09e-9, abs=1e-12)]


@pytest.mark.parametrize("level", [{"sel0_low": 1.8}, {"sel0_end": 0}, {"sel1_high": 0}, {"sel1_end": 1.8}],
                         ids=["sel0_never_falls", "sel0_never_rises_again", "sel1_never_rises", "sel1_never_falls"])
def test_missing_select_edge_fails(tmp_path, level):
    result = run(tmp_path, **level)
    assert result.void or not result.values("race_ps")


@pytest.mark.parametrize("name", ["after0", "after1"])
def test_track_clock_that_never_falls_fails(tmp_path, name):
    # the track clock stays at the supply after its first track phase
    result = run(tmp_path, **{name: 1.8})
    assert result.void or not result.values("runt_mv")


def test_run_ending_inside_a_hold_window_fails(tmp_path):
    text = assemble("clkgen_edges.sp", "clkgen.sp", glitch_hold1="80m")
    assert text.count("tran 10p 100n") == 1
    result = simulate(text.replace("tran 10p 100n", "tran 10p 52n"), tmp_path)
    assert result.void or result.values("runt_mv") in ([], [pytest.approx(80, abs=0.01)])
