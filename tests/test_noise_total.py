"""Noise estimate tests"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import noise_total  # noqa: E402


def test_ktc_of_one_picofarad():
    # 2kT/C at 27 C and 1 pF is 91 uV rms differential
    assert noise_total.total_noise(1e-12, 1e-9, 26.85) == pytest.approx(91.0, abs=0.1)


def test_buffer_adds_in_power():
    total = noise_total.total_noise(1e-12, 150.0, 26.85)
    assert total == pytest.approx(math.hypot(91.0, 150.0), abs=0.1)


def write(folder, lines):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(120.0, 60.0), (60.0, 120.0)])
def test_each_channel_printed_in_order(tmp_path, capsys, monkeypatch, order):
    write(tmp_path, ["hold_cap_ff = 1100", f"buffer_noise_uv = {order[0]}", f"buffer_noise_uv = {order[1]}"])
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(sys, "argv", ["noise_total.py", str(tmp_path)])
    assert noise_total.main() == 0
    printed = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()]
    expected = [noise_total.total_noise(1.1e-12, value, 27) for value in order]
    assert printed == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("lines", [
    ["buffer_noise_uv = 100", "buffer_noise_uv = 100"],
    ["hold_cap_ff = 1100", "buffer_noise_uv = 100"],
    ["hold_cap_ff = 1100", "buffer_noise_uv = nan", "buffer_noise_uv = 100"],
    ["hold_cap_ff = 1100", "buffer_noise_uv = abc", "buffer_noise_uv = 100"],
])
def test_missing_or_garbled_fails(tmp_path, monkeypatch, lines):
    write(tmp_path, lines)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(sys, "argv", ["noise_total.py", str(tmp_path)])
    assert noise_total.main() == 1


def test_missing_temperature_fails(tmp_path, monkeypatch):
    write(tmp_path, ["hold_cap_ff = 1100", "buffer_noise_uv = 100", "buffer_noise_uv = 100"])
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setattr(sys, "argv", ["noise_total.py", str(tmp_path)])
    assert noise_total.main() == 1
