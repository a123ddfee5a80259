"""Budget session measure tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import budget_bench as bench  # noqa: E402


def fake_log(gain=(1.0, 1.0), offset=(0.0, 0.0), tau=(100e-12, 100e-12), delay=(150e-12, 150e-12)):
    # measures that channels with these figures would give
    lines = ["Circuit: * BENTIS budget session", ""]
    for channel in (0, 1):
        g, o, t, d = gain[channel], offset[channel], tau[channel], delay[channel]
        lines.append(f"dc_pos_ch{channel}          =  {g * bench.DC_LEVEL + o:.9e}")
        lines.append(f"dc_neg_ch{channel}          =  {-g * bench.DC_LEVEL + o:.9e}")
        for label, sample in zip("ab", bench.RAMP[channel]):
            instant = bench.FIRST + sample * bench.PERIOD + d - t
            level = -bench.DC_LEVEL + bench.RAMP_SLOPE * (instant - bench.RAMP_START)
            lines.append(f"ramp_{label}_ch{channel}       =  {g * level + o:.9e}")
        lines.append(f"step_before_ch{channel}     =  {0.0:.9e}")
        lines.append(f"step_after_ch{channel}      =  {0.01:.9e}")
        cross = bench.STEP_TIMES[channel] + 10e-12 + t
        lines.append(f"step_cross_ch{channel}      =  {cross:.9e}")
    return "\n".join(lines) + "\n"


def test_figures_recovered():
    log = fake_log(gain=(0.98, 0.99), offset=(0.002, -0.001), tau=(90e-12, 110e-12), delay=(140e-12, 160e-12))
    figures = bench.channel_figures(bench.parse(log))
    assert figures[0]["gain"] == pytest.approx(0.98, rel=1e-6)
    assert figures[1]["gain"] == pytest.approx(0.99, rel=1e-6)
    assert figures[0]["offset"] == pytest.approx(0.002, abs=1e-9)
    assert figures[1]["offset"] == pytest.approx(-0.001, abs=1e-9)
    assert figures[0]["tau"] == pytest.approx(90e-12, abs=1e-15)
    assert figures[1]["tau"] == pytest.approx(110e-12, abs=1e-15)
    assert figures[0]["delay"] == pytest.approx(140e-12, abs=1e-14)
    assert figures[1]["delay"] == pytest.approx(160e-12, abs=1e-14)


@pytest.mark.parametrize("order", [(0.003, -0.002), (-0.002, 0.003)])
def test_offset_difference_sign(order, capsys, monkeypatch):
    figures = bench.channel_figures(bench.parse(fake_log(offset=order)))
    difference = figures[0]["offset"] - figures[1]["offset"]
    assert difference == pytest.approx(order[0] - order[1], abs=1e-9)


def test_failed_measure_fails():
    # a failed channel-1 measure must never inherit channel 0's value
    log = fake_log().replace("ramp_a_ch1", "xx_removed")
    log += "Error: measure  ramp_a_ch1  find(AT) : out of interval\n meas tran ramp_a_ch1 failed!\n"
    with pytest.raises(bench.MeasureError):
        bench.parse(log)


def test_missing_measure_fails():
    log = "\n".join(line for line in fake_log().splitlines() if not line.startswith("step_cross_ch1"))
    with pytest.raises(bench.MeasureError):
        bench.parse(log)


def test_garbled_measure_fails():
    log = fake_log().replace("dc_pos_ch0          =  ", "dc_pos_ch0          =  nan")
    with pytest.raises(bench.MeasureError):
        bench.channel_figures(bench.parse(log))


def test_dead_channel_fails():
    with pytest.raises(bench.MeasureError):
        bench.channel_figures(bench.parse(fake_log(gain=(1.0, 0.0))))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main() != 0


@pytest.mark.parametrize("skew, expected", [(5e-12, 1), (30e-12, 0)])
def test_snr_flags_follow_the_floor(skew, expected):
    figures = bench.channel_figures(bench.parse(fake_log(delay=(150e-12, 150e-12 + skew))))
    environment = {"SIGNOFF_SNR_FLOOR_DB": "50", "SIGNOFF_SNR_STRETCH_DB": "56"}
    _, spurs = bench.spur_figures(figures, environment)
    # 5 ps gives 63.0 dB and 30 ps gives 47.5 dB at 44.9 MHz
    assert spurs["snr_ok"] == expected
    assert spurs["snr_stretch_ok"] == expected


def test_snr_flags_absent_without_the_floor():
    figures = bench.channel_figures(bench.parse(fake_log()))
    _, spurs = bench.spur_figures(figures, {})
    assert "snr_ok" not in spurs and "snr_stretch_ok" not in spurs
