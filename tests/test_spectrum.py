"""Interleaved record spectrum tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402

RATE = 100e6
LENGTH = 256
FREQUENCY = 115 / 256 * RATE


def record(gains=(1.0, 1.0), delays=(0.0, 0.0), offsets=(0.0, 0.0), harmonic=(0.0, 0.0), start=0):
    # two channels taking turns, channel 0 first
    samples = []
    for index in range(start, start + LENGTH):
        channel = index % 2
        phase = 2 * math.pi * FREQUENCY * (index / RATE + delays[channel])
        value = gains[channel] * math.sin(phase) + harmonic[channel] * math.sin(3 * phase)
        samples.append(0.5 * value + offsets[channel])
    return np.array(samples)


def write(folder, samples, definition=(RATE, FREQUENCY, LENGTH)):
    with open(os.path.join(folder, "record.txt"), "w") as handle:
        for value in definition:
            handle.write(f" {value:.9e}  {value:.9e}\n")
    with open(os.path.join(folder, "samples.txt"), "w") as handle:
        for value in samples:
            handle.write(f" {value:.9e}  {value:.9e}\n")


def test_gain_mismatch_image(tmp_path):
    alpha = 0.01
    write(tmp_path, record(gains=(1.0, 1.0 + alpha)))
    result = spectrum.figures(tmp_path)
    assert result["image_dbc"] == pytest.approx(20 * math.log10(alpha / (2 + alpha)), abs=0.01)


def test_skew_image(tmp_path):
    skew = 5e-12
    write(tmp_path, record(delays=(0.0, skew)))
    result = spectrum.figures(tmp_path)
    assert result["image_dbc"] == pytest.approx(20 * math.log10(math.tan(math.pi * FREQUENCY * skew)), abs=0.01)


def test_sinad_counts_offset_tone(tmp_path):
    # an fs/2 tone of half the offset difference, 0.5 mV against 0.5 V
    write(tmp_path, record(offsets=(0.0005, -0.0005)))
    result = spectrum.figures(tmp_path)
    assert result["sinad_db"] == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / 0.0005), abs=0.01)


def test_aperture_sign_and_size(tmp_path):
    write(tmp_path, record(delays=(150e-12, 150e-12)))
    assert spectrum.figures(tmp_path)["aperture_ps"] == pytest.approx(150, abs=0.5)
    write(tmp_path, record(delays=(-40e-12, -40e-12)))
    assert spectrum.figures(tmp_path)["aperture_ps"] == pytest.approx(-40, abs=0.5)


def test_swapped_channels_move_aperture(tmp_path):
    # a record that starts on channel 1 reads one sample period off
    write(tmp_path, record(delays=(150e-12, 150e-12), start=1))
    aperture = spectrum.figures(tmp_path)["aperture_ps"]
    assert abs(aperture) > 5000


@pytest.mark.parametrize("worse", [0, 1])
def test_sfdr_per_channel_both_orders(tmp_path, worse):
    harmonic = [0.0, 0.0]
    harmonic[worse] = 10 ** (-60 / 20)
    harmonic[1 - worse] = 10 ** (-70 / 20)
    write(tmp_path, record(harmonic=tuple(harmonic)))
    sfdr = spectrum.figures(tmp_path)["sfdr_dbc"]
    assert sfdr[worse] == pytest.approx(60, abs=0.01)
    assert sfdr[1 - worse] == pytest.approx(70, abs=0.01)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError):
        spectrum.figures(tmp_path)


def test_garbled_sample_fails(tmp_path):
    write(tmp_path, record())
    lines = open(os.path.join(tmp_path, "samples.txt")).read().splitlines()
    lines[7] = " 7.0e+00  nan"
    open(os.path.join(tmp_path, "samples.txt"), "w").write("\n".join(lines) + "\n")
    with pytest.raises(spectrum.RecordError):
        spectrum.figures(tmp_path)


def test_short_record_fails(tmp_path):
    write(tmp_path, record()[:200])
    with pytest.raises(spectrum.RecordError):
        spectrum.figures(tmp_path)


def test_incoherent_record_fails(tmp_path):
    write(tmp_path, record(), definition=(RATE, FREQUENCY * 1.001, LENGTH))
    with pytest.raises(spectrum.RecordError):
        spectrum.figures(tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, record(gains=(1.0, 1.002)))
    write_holds(tmp_path, record(harmonic=(1e-3, 1e-3)))
    sys.argv = ["spectrum.py", str(tmp_path)]
    assert spectrum.main() == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["sinad_db", "image_dbc", "aperture_ps", "sfdr_dbc", "sfdr_dbc", "hold_h3_dbc", "hold_h3_dbc"]
    assert float(lines[-1].split(" = ")[1]) == pytest.approx(-60, abs=0.01)


def test_main_fails_without_the_hold_record(tmp_path):
    write(tmp_path, record())
    sys.argv = ["spectrum.py", str(tmp_path)]
    assert spectrum.main() == 1


def write_holds(folder, holds):
    with open(os.path.join(folder, "holds.txt"), "w") as handle:
        for value in holds:
            handle.write(f" {value:.9e}  {value:.9e}\n")


@pytest.mark.parametrize("levels", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_hold_h3_of_each_channel(tmp_path, levels):
    # a third harmonic of known size on each channel's hold node, none at the SAR
    write(tmp_path, record())
    write_holds(tmp_path, record(harmonic=levels))
    result = spectrum.hold_h3(tmp_path)
    assert result == pytest.approx([20 * math.log10(level) for level in levels], abs=0.01)


def test_hold_h3_ignores_the_other_harmonics(tmp_path):
    # a second harmonic and an offset leave the third's bin empty
    write(tmp_path, record())
    holds = record(offsets=(0.01, -0.01)) + 0.01 * np.sin(2 * 2 * math.pi * FREQUENCY * np.arange(LENGTH) / RATE)
    write_holds(tmp_path, holds)
    assert max(spectrum.hold_h3(tmp_path)) < -200


def test_missing_hold_record_fails(tmp_path):
    write(tmp_path, record())
    with pytest.raises(spectrum.RecordError):
        spectrum.hold_h3(tmp_path)


def test_short_hold_record_fails(tmp_path):
    write(tmp_path, record())
    write_holds(tmp_path, record()[:-2])
    with pytest.raises(spectrum.RecordError):
        spectrum.hold_h3(tmp_path)
