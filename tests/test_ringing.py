"""Buffer ringing tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ringing  # noqa: E402

STEP = 5e-12


def record(decays, path, levels=(0.9, 1.5, 0.9, 1.5)):
    # each output rings about its own level after its kick, sigma / omega given per output
    time = np.arange(ringing.KICKS[0] - 10e-9, ringing.KICKS[-1] + 20e-9, STEP)
    columns = []
    for level, decay, kick_time in zip(levels, decays, ringing.KICKS):
        value = np.full_like(time, level)
        after = time >= kick_time
        elapsed = time[after] - kick_time
        omega = 2 * math.pi * 300e6
        value[after] += 1e-3 * np.exp(-decay * omega * elapsed) * np.cos(omega * elapsed)
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))
    return path


def expected(decay):
    # successive extrema of exp(-sigma t) cos(omega t) shrink by exp(-pi sigma / omega)
    return 100 * math.exp(-math.pi * decay)


def run(folder, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["ringing.py", str(folder)])
    status = ringing.main()
    output = capsys.readouterr().out
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("ringing_pct")]
    return status, values


def test_known_decay(tmp_path, capsys, monkeypatch):
    record((0.19, 0.19, 0.19, 0.19), tmp_path / "ringing.txt")
    status, values = run(tmp_path, capsys, monkeypatch)
    assert status == 0
    assert values == pytest.approx([expected(0.19)] * 4, abs=0.3)
    assert values[0] > 50


@pytest.mark.parametrize("order", [(0.15, 0.6, 0.25, 0.4), (0.4, 0.25, 0.6, 0.15)])
def test_each_output_keeps_its_own_decay(tmp_path, capsys, monkeypatch, order):
    record(order, tmp_path / "ringing.txt")
    status, values = run(tmp_path, capsys, monkeypatch)
    assert status == 0
    assert values == pytest.approx([expected(decay) for decay in order], abs=1.0)


def test_settling_without_crossing_reads_zero(tmp_path, capsys, monkeypatch):
    time = np.arange(ringing.KICKS[0] - 10e-9, ringing.KICKS[-1] + 20e-9, STEP)
    columns = []
    for kick_time in ringing.KICKS:
        value = np.full_like(time, 1.0)
        after = time >= kick_time
        value[after] += 1e-3 * np.exp(-(time[after] - kick_time) / 1e-9)
        columns += [time, value]
    np.savetxt(tmp_path / "ringing.txt", np.column_stack(columns))
    status, values = run(tmp_path, capsys, monkeypatch)
    assert status == 0
    assert values == [0.0] * 4


def test_missing_record_fails(tmp_path, capsys, monkeypatch):
    status, values = run(tmp_path, capsys, monkeypatch)
    assert status == 1
    assert values == []


def test_garbled_record_fails(tmp_path, capsys, monkeypatch):
    path = record((0.2,) * 4, tmp_path / "ringing.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, values = run(tmp_path, capsys, monkeypatch)
    assert status == 1


def test_short_record_fails(tmp_path, capsys, monkeypatch):
    path = record((0.2,) * 4, tmp_path / "ringing.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    status, values = run(tmp_path, capsys, monkeypatch)
    assert status == 1


def test_missing_kick_fails(tmp_path, capsys, monkeypatch):
    time = np.arange(ringing.KICKS[0] - 10e-9, ringing.KICKS[-1] + 20e-9, STEP)
    columns = []
    for index in range(4):
        value = np.full_like(time, 1.0)
        value -= 1e-6 * (time - time[0]) / (time[-1] - time[0])
        columns += [time, value]
    np.savetxt(tmp_path / "ringing.txt", np.column_stack(columns))
    status, values = run(tmp_path, capsys, monkeypatch)
    assert status == 1
