"""Buffer ringing tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ringing  # noqa: E402

STEP = 10e-12
OMEGA = 2 * math.pi * 300e6
LEVELS = (0.9, 1.5, 0.9, 1.5)


def timebase():
    return np.arange(ringing.KICKS[0] - 10e-9, ringing.KICKS[-1] + 20e-9, STEP)


def response(elapsed, ratio, kick=5e-3):
    # jump, then a damped cosine whose successive extrema shrink by ratio
    # The cosine starts at its trough, so the first extremum after the jump is the undershoot.
    if ratio == 0:
        return kick * np.exp(-elapsed / 0.3e-9)
    sigma = -math.log(ratio) * OMEGA / math.pi
    jump = kick * np.exp(-elapsed / 50e-12)
    ring = -0.25 * kick * np.exp(-sigma * elapsed) * np.sin(OMEGA * elapsed)
    return jump + ring


def write(folder, ratios, drift=0.0, kicked=True):
    # kicked and unkicked records, each output with its own level and slow drift
    time = timebase()
    kicked_columns, still_columns = [], []
    for level, ratio, kick_time in zip(LEVELS, ratios, ringing.KICKS):
        still = level + drift * (time - time[0]) / 1e-9 + 2e-4 * np.sin(2 * math.pi * 1e6 * time)
        value = still.copy()
        after = time >= kick_time
        if kicked:
            value[after] += response(time[after] - kick_time, ratio)
        kicked_columns += [time, value]
        still_columns += [time, still]
    np.savetxt(folder / "ringing_kicked.txt", np.column_stack(kicked_columns))
    np.savetxt(folder / "ringing_still.txt", np.column_stack(still_columns))


def run(folder, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["ringing.py", str(folder)])
    status = ringing.main()
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures


@pytest.mark.parametrize("ratio", [0.080, 0.096])
def test_known_ratio_either_side_of_the_limit(tmp_path, capsys, monkeypatch, ratio):
    write(tmp_path, (ratio,) * 4)
    status, figures = run(tmp_path, capsys, monkeypatch)
    assert status == 0
    assert figures["ringing_pct"] == pytest.approx([100 * ratio] * 4, abs=0.3)
    assert (max(figures["ringing_pct"]) > 8.8) == (ratio > 0.088)


def test_kick_size_and_no_drift(tmp_path, capsys, monkeypatch):
    write(tmp_path, (0.05,) * 4)
    status, figures = run(tmp_path, capsys, monkeypatch)
    assert status == 0
    time = timebase()
    after = time >= ringing.KICKS[0]
    peak = np.max(response(time[after] - ringing.KICKS[0], 0.05))
    assert figures["kick_mv"] == pytest.approx([peak * 1e3] * 4, rel=0.01)
    assert max(figures["drift_pct"]) < 1.0


@pytest.mark.parametrize("order", [(0.04, 0.3, 0.08, 0.15), (0.15, 0.08, 0.3, 0.04)])
def test_each_output_keeps_its_own_ratio(tmp_path, capsys, monkeypatch, order):
    write(tmp_path, order)
    status, figures = run(tmp_path, capsys, monkeypatch)
    assert status == 0
    assert figures["ringing_pct"] == pytest.approx([100 * ratio for ratio in order], abs=0.5)


def test_settling_without_undershoot_reads_zero(tmp_path, capsys, monkeypatch):
    write(tmp_path, (0,) * 4)
    status, figures = run(tmp_path, capsys, monkeypatch)
    assert status == 0
    assert figures["ringing_pct"] == [0.0] * 4


def test_drifting_output_shows_in_its_figure(tmp_path, capsys, monkeypatch):
    # 1 mV/ns of drift is 8 mV across the quiet time, far above a tenth of the kick
    write(tmp_path, (0.05,) * 4, drift=1e-3)
    status, figures = run(tmp_path, capsys, monkeypatch)
    assert status == 0
    assert min(figures["drift_pct"]) > 100


def test_drift_alone_does_not_read_as_a_kick(tmp_path, capsys, monkeypatch):
    write(tmp_path, (0.05,) * 4, drift=1e-3, kicked=False)
    status, figures = run(tmp_path, capsys, monkeypatch)
    assert status == 1
    assert "ringing_pct" not in figures


def test_swapped_records_fail(tmp_path, capsys, monkeypatch):
    write(tmp_path, (0.05,) * 4)
    kicked = tmp_path / "ringing_kicked.txt"
    still = tmp_path / "ringing_still.txt"
    text = kicked.read_text()
    kicked.write_text(still.read_text())
    still.write_text(text)
    status, figures = run(tmp_path, capsys, monkeypatch)
    assert status == 1


def test_missing_unkicked_record_fails(tmp_path, capsys, monkeypatch):
    write(tmp_path, (0.05,) * 4)
    (tmp_path / "ringing_still.txt").unlink()
    status, figures = run(tmp_path, capsys, monkeypatch)
    assert status == 1


def test_garbled_record_fails(tmp_path, capsys, monkeypatch):
    write(tmp_path, (0.05,) * 4)
    path = tmp_path / "ringing_kicked.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures = run(tmp_path, capsys, monkeypatch)
    assert status == 1


def test_short_record_fails(tmp_path, capsys, monkeypatch):
    write(tmp_path, (0.05,) * 4)
    path = tmp_path / "ringing_kicked.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    status, figures = run(tmp_path, capsys, monkeypatch)
    assert status == 1
