"""Budget session measure tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import budget_session as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# channels behind budget_known.log, worked out by hand from the readings
# o + G * direction * 0.2 V/ns * (delay - tau + shift) at the SAR and
# direction * 0.2 V/ns * (-0.5 ns + shift - tau) at the hold node
KNOWN = {
    0: {"gain": 0.93, "offset": 1.0e-3, "delay": 300e-12, "tau": 70e-12},
    1: {"gain": 0.95, "offset": -2.0e-3, "delay": 320e-12, "tau": 80e-12},
}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def fake_log(gain=(1.0, 1.0), offset=(0.0, 0.0), tau=(100e-12, 100e-12), delay=(150e-12, 150e-12)):
    # readings that channels with these figures would give
    lines = ["Circuit: * BENTIS budget session", ""]
    for name, direction, shift in bench.RUNS:
        for channel in (0, 1):
            instant = delay[channel] - tau[channel]
            out = offset[channel] + gain[channel] * direction * bench.SLOPE * (instant + shift)
            hold = direction * bench.SLOPE * (bench.TRACK_READ + shift - tau[channel])
            lines.append(f"out_{name}_ch{channel} = {out:.9e}")
            lines.append(f"hold_{name}_ch{channel} = {hold:.9e}")
    return "\n".join(lines) + "\n"


def level(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    raise ValueError(f"{time} is outside the input")


@pytest.mark.parametrize("name, order", [("budget_known.log", (0, 1)), ("budget_swapped.log", (1, 0))])
def test_known_channels_come_back(name, order):
    figures = bench.channel_figures(bench.parse(case(name)))
    for channel, source in enumerate(order):
        expected = KNOWN[source]
        print(f"{name} channel {channel}: {figures[channel]}")
        assert figures[channel]["gain"] == pytest.approx(expected["gain"], abs=1e-6)
        assert figures[channel]["offset"] == pytest.approx(expected["offset"], abs=1e-7)
        assert figures[channel]["delay"] == pytest.approx(expected["delay"], abs=0.05e-12)
        assert figures[channel]["tau"] == pytest.approx(expected["tau"], abs=0.05e-12)


@pytest.mark.parametrize("name, sign", [("budget_known.log", 1), ("budget_swapped.log", -1)])
def test_known_differences_keep_their_sign(name, sign):
    figures = bench.channel_figures(bench.parse(case(name)))
    skew = figures[1]["instant"] - figures[0]["instant"]
    assert skew == pytest.approx(sign * 10e-12, abs=0.05e-12)
    assert figures[0]["offset"] - figures[1]["offset"] == pytest.approx(sign * 3.0e-3, abs=1e-7)


@pytest.mark.parametrize("name", ["budget_failed.log", "budget_missing.log", "budget_garbled.log",
                                  "budget_nan.log", "budget_twice.log"])
def test_broken_log_fails(name):
    with pytest.raises(bench.MeasureError):
        bench.channel_figures(bench.parse(case(name)))


def test_model_readings_come_back():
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


def test_dead_channel_fails():
    with pytest.raises(bench.MeasureError):
        bench.channel_figures(bench.parse(fake_log(gain=(1.0, 0.0))))


def test_inverted_channel_fails():
    with pytest.raises(bench.MeasureError):
        bench.channel_figures(bench.parse(fake_log(gain=(1.0, -1.0))))


def test_both_channels_see_the_same_input():
    # level at every instant from 3 ns before to 1.5 ns after each read edge
    points = bench.input_points()
    reads = bench.read_samples()
    for name, _, _ in bench.RUNS:
        first, second = [sample for run, _, sample in reads if run == name]
        for step in range(-30, 16):
            offset = step * 0.1e-9
            a = level(points, bench.FIRST + first * bench.PERIOD + offset)
            b = level(points, bench.FIRST + second * bench.PERIOD + offset)
            assert a == pytest.approx(b, abs=1e-9), f"{name} at {offset:.1e} s"
    assert max(abs(value) for _, value in points) <= 0.5 + 1e-12


def test_ramp_points_lie_on_the_triangle():
    # around every read edge the source follows the run's own ramp
    points = bench.input_points()
    for name, _, sample in bench.read_samples():
        _, direction, shift = bench.run_of(sample)
        edge = bench.FIRST + sample * bench.PERIOD
        for step in range(-15, 16):
            offset = step * 0.1e-9
            expected = direction * bench.SLOPE * (offset + shift)
            assert level(points, edge + offset) == pytest.approx(expected, abs=1e-9), f"{name} at {offset:.1e} s"


def test_read_samples_share_their_run():
    # three samples before and one after lie in the read's run
    for name, channel, sample in bench.read_samples():
        assert sample % 2 == channel
        for neighbour in range(sample - 3, sample + 2):
            assert bench.run_of(neighbour)[0] == name


def test_deck_measures_each_name_once():
    text = bench.deck("header.spice", "cells.spice")
    for name in bench.measure_names():
        assert text.count(f"meas tran {name} ") == 1
    assert len(bench.measure_names()) == 16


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


def test_equal_instants_give_no_image():
    # a channel 5 ps later and 5 ps slower samples at the same effective instant
    figures = bench.channel_figures(bench.parse(fake_log(delay=(300e-12, 305e-12), tau=(60e-12, 65e-12))))
    _, spurs = bench.spur_figures(figures, {})
    assert spurs["image_model_dbc"] < -90


def test_snr_flags_absent_without_the_floor():
    figures = bench.channel_figures(bench.parse(fake_log()))
    _, spurs = bench.spur_figures(figures, {})
    assert "snr_ok" not in spurs and "snr_stretch_ok" not in spurs


# agreement with the recorded sweep

def sweep_file(tmp_path, rows, header="sample,image_model_dbc"):
    path = tmp_path / "sweep.csv"
    path.write_text("# generated for a test\n" + header + "\n" + "".join(f"{row}\n" for row in rows))
    return str(path)


def test_sweep_reads_back(tmp_path):
    recorded = bench.read_sweep(sweep_file(tmp_path, ["0,-94.4", "1,-70.5", "2,-62.25"]))
    assert recorded == {0: -94.4, 1: -70.5, 2: -62.25}


@pytest.mark.parametrize("rows, header", [(["0,-94.4", "1,-70.5"], "sample,image"),
                                          (["0,-94.4", "1,nan"], "sample,image_model_dbc"),
                                          (["0,-94.4", "1,-70.5", "1,-70.5"], "sample,image_model_dbc"),
                                          (["0,-94.4", "one,-70.5"], "sample,image_model_dbc"),
                                          (["0,-94.4"], "sample,image_model_dbc")])
def test_garbled_sweep_fails(tmp_path, rows, header):
    with pytest.raises(bench.MeasureError):
        bench.read_sweep(sweep_file(tmp_path, rows, header))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.read_sweep(str(tmp_path / "absent.csv"))


@pytest.mark.parametrize("recorded, largest", [({0: -50.0, 1: -70.0, 2: -60.0}, 2),
                                               ({0: -50.0, 1: -60.0, 2: -70.0}, 1)])
def test_largest_sample_leaves_out_nominal_devices(recorded, largest):
    assert bench.largest_sample(recorded) == largest


@pytest.mark.parametrize("predicted, transient, expected", [(-61.0, -62.5, 1.5), (-59.5, -58.0, 1.5),
                                                            (-58.0, -58.5, 2.0), (-62.0, -61.9, 2.0)])
def test_largest_sample_takes_the_worse_difference(predicted, transient, expected):
    # the largest sample was recorded at -60 dBc
    recorded = {0: -90.0, 1: -70.0, 2: -60.0}
    assert bench.agreement_db(2, predicted, recorded, transient) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("predicted, expected", [(-66.5, 3.5), (-73.0, 0.0)])
def test_other_samples_give_their_rise(predicted, expected):
    recorded = {0: -90.0, 1: -70.0, 2: -60.0}
    assert bench.agreement_db(1, predicted, recorded) == pytest.approx(expected, abs=1e-9)


def test_largest_sample_needs_its_transient():
    with pytest.raises(bench.MeasureError):
        bench.agreement_db(2, -60.0, {0: -90.0, 1: -70.0, 2: -60.0})


def test_unrecorded_sample_fails():
    with pytest.raises(bench.MeasureError):
        bench.agreement_db(3, -60.0, {0: -90.0, 1: -70.0, 2: -60.0})


def test_whole_circuit_deck_resolves_every_include():
    text = bench.expand(os.path.join(bench.ROOT, "benches", "interleave.sp"))
    assert "$ROOT" not in text
    assert ".include" not in text.lower()
    assert f'sim_args=["{bench.ROOT}/build/seq/bentis_seq.vvp"]' in text
    assert "bentis_sar_load" in text


def test_whole_circuit_deck_fails_on_a_missing_include(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("* deck\n.include $ROOT/benches/absent.spice\n")
    monkeypatch.setattr(bench, "ROOT", str(tmp_path))
    with pytest.raises(OSError):
        bench.expand(str(deck))
