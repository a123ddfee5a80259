"""Sampling skew measures"""

import pytest

from spice_measure import assemble, simulate

# direction and crossing ahead of the edge (ns) of each run
RUNS = {"rise_early": (1, 1), "fall_early": (-1, 1), "fall_late": (-1, -1), "rise_late": (1, -1)}


def run(tmp_path, **values):
    return simulate(assemble("skew_levels.sp", "skew.sp", **values), tmp_path)


@pytest.mark.parametrize("instants", [(150, 160), (160, 150)])
def test_known_instants_and_skew(tmp_path, instants):
    channels = {0: (3e-3, 0.95, instants[0]), 1: (-2e-3, 0.97, instants[1])}
    values = {}
    for channel, (offset, gain, instant) in channels.items():
        values.update({f"offset{channel}": offset, f"gain{channel}": gain, f"instant{channel}": instant / 1000})
    result = run(tmp_path, **values)
    assert not result.void, result.errors

    # each held level is offset + gain * direction * 0.2 V/ns * (instant + shift)
    for channel, (offset, gain, instant) in channels.items():
        for name, (direction, shift) in RUNS.items():
            level = offset + gain * direction * 0.2 * (instant / 1000 + shift)
            assert result.values(f"{name}_ch{channel}") == [pytest.approx(level, abs=1e-6)], f"{name}_ch{channel}"
        assert result.values(f"instant_ch{channel}_ps") == [pytest.approx(instant, abs=0.01)]
    assert result.values("skew_ps") == [pytest.approx(instants[1] - instants[0], abs=0.01)]


@pytest.mark.parametrize("channel", [0, 1])
def test_dead_channel_fails(tmp_path, channel):
    # a channel that holds only its offset gives no instant
    result = run(tmp_path, **{f"gain{channel}": 0})
    assert result.void or not result.values("skew_ps")


def test_short_record_fails(tmp_path):
    # the run ends before channel 1's last read
    text = assemble("skew_levels.sp", "skew.sp")
    assert text.count("tran 0.1n 200n") == 1
    result = simulate(text.replace("tran 0.1n 200n", "tran 0.1n 185n"), tmp_path)
    assert result.void or not result.values("skew_ps")
