"""Budget session offset difference"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import budget_session as bench  # noqa: E402


def log(offsets, leave_out=None):
    # readings of two unit-gain channels sampling 150 ps late, 100 ps time constant
    lines = ["Circuit: * BENTIS budget session"]
    for name, direction, shift in bench.RUNS:
        for channel in (0, 1):
            out = offsets[channel] + direction * bench.SLOPE * (50e-12 + shift)
            hold = direction * bench.SLOPE * (bench.TRACK_READ + shift - 100e-12)
            lines += [f"out_{name}_ch{channel} = {out:.9e}", f"hold_{name}_ch{channel} = {hold:.9e}"]
    return "\n".join(line for line in lines if not (leave_out and line.startswith(leave_out))) + "\n"


def run(tmp_path, capsys, monkeypatch, text):
    # the session's own printing, fed a log in place of the simulation
    monkeypatch.setattr(bench, "simulate", lambda path, folder, log_path: text)
    for name in ("SIGNOFF_CORNER", "SIGNOFF_SEED", "SIGNOFF_SNR_FLOOR_DB", "SIGNOFF_SNR_STRETCH_DB"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = bench.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed.setdefault(name, []).append(float(value))
    return status, printed


@pytest.mark.parametrize("offsets, difference", [((2e-3, -1e-3), 3.0), ((-1e-3, 2e-3), -3.0), ((0.5e-3, 0.5e-3), 0.0)])
def test_offset_difference_is_channel_0_less_channel_1(tmp_path, capsys, monkeypatch, offsets, difference):
    status, printed = run(tmp_path, capsys, monkeypatch, log(offsets))
    assert status == 0
    assert printed["offset_ch0_mv"] == [pytest.approx(offsets[0] * 1e3, abs=1e-4)]
    assert printed["offset_ch1_mv"] == [pytest.approx(offsets[1] * 1e3, abs=1e-4)]
    assert printed["offset_diff_mv"] == [pytest.approx(difference, abs=1e-4)]


@pytest.mark.parametrize("leave_out", ["out_fall_late_ch0", "out_rise_early_ch1"])
def test_missing_reading_prints_no_difference(tmp_path, capsys, monkeypatch, leave_out):
    status, printed = run(tmp_path, capsys, monkeypatch, log((2e-3, -1e-3), leave_out))
    assert status != 0
    assert "offset_diff_mv" not in printed
