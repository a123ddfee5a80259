"""Interleaved record and hold record of the interleave bench"""

import os

import numpy as np
import pytest

from spice_measure import ANALYSIS, bench_text, case_text, control_lines, hierarchy, probes, simulate

SLOPES = {"sar0": 0.1e6, "sar1": 0.2e6, "hold0": 0.3e6, "hold1": 0.5e6}


def record_lines():
    # every line of the bench after its transient
    lines = control_lines(bench_text("interleave.sp"))
    analyses = [index for index, line in enumerate(lines) if ANALYSIS.match(line)]
    return lines[analyses[-1] + 1:]


def deck(omit=(), lines=None):
    text = case_text("interleave_record.sp")
    block = record_lines() if lines is None else lines
    out = text.splitlines()
    place = out.index("* measure")
    out[place:place + 1] = block
    control = out.index(".control")
    out[control:control] = hierarchy(probes([block]), text, omit) + [""]
    return "\n".join(out) + "\n"


def expected():
    # sample k is read 0.2 ns after edge k + 10, on the 0.1 ns grid, from the channel that tag names
    samples, holds = [], []
    for index in range(256):
        edge = index + 10
        point = round((10.025e-9 + edge * 10e-9 + 0.2e-9) / 0.1e-9) * 0.1e-9
        channel = edge % 2
        samples.append(SLOPES[f"sar{channel}"] * point)
        holds.append(SLOPES[f"hold{channel}"] * point)
    return np.array(samples), np.array(holds)


def column(path):
    return np.loadtxt(path, ndmin=2)[:, 1]


def test_records_take_each_sample_from_its_tagged_channel(tmp_path):
    result = simulate(deck(), tmp_path)
    assert not result.void, result.errors
    samples, holds = expected()
    assert column(tmp_path / "samples.txt") == pytest.approx(samples, abs=1e-7)
    assert column(tmp_path / "holds.txt") == pytest.approx(holds, abs=1e-7)
    assert column(tmp_path / "record.txt") == pytest.approx([100e6, 115 / 256 * 100e6, 256], rel=1e-9)


def test_hold_record_is_not_the_sar_record(tmp_path):
    # the two records differ by the slopes' ratio, sample by sample
    result = simulate(deck(), tmp_path)
    assert not result.void, result.errors
    ratio = column(tmp_path / "holds.txt")[1:] / column(tmp_path / "samples.txt")[1:]
    assert set(np.round(ratio, 6)) == {3.0, 2.5}


def test_too_few_conversions_write_no_record(tmp_path):
    # conversions stop after 200 edges, short of the 266 the record needs
    text = deck().replace("vconv0 conv0 0 1.8", "vconv0 conv0 0 pwl(0 1.8 2000n 1.8 2000.1n 0)")
    result = simulate(text, tmp_path)
    assert not result.void, result.errors
    assert not os.path.exists(tmp_path / "samples.txt")
    assert not os.path.exists(tmp_path / "holds.txt")


def test_missing_hold_node_fails(tmp_path):
    for net in [net for net in probes([record_lines()]) if "hold" in net]:
        folder = tmp_path / net.replace(".", "_")
        result = simulate(deck(omit=(net,)), folder)
        assert result.void or not os.path.exists(folder / "holds.txt"), net
