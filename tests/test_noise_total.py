"""Noise estimate tests"""

import glob
import math
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_total  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def thermal_density(ohm, temperature_c):
    return math.sqrt(4 * noise_total.BOLTZMANN * (temperature_c + 273.15) * ohm)


def poly_lines(ohm=2000.0, temperature_c=27.0, scale=1.0):
    return [f"poly_ohm = {ohm}", f"poly_density = {scale * thermal_density(ohm, temperature_c):.6e}"]


def channel_lines(buffer=(100.0, 100.0), gain=(0.9, 0.9), track=(20.0, 20.0)):
    return ([f"buffer_noise_uv = {value}" for value in buffer] + [f"buffer_gain = {value}" for value in gain]
            + [f"track_noise_uv = {value}" for value in track])


def test_ktc_of_one_picofarad():
    # 2kT/C at 27 C and 1 pF is 91 uV rms differential
    assert noise_total.total_noise(1e-12, 1e-9, 1e-9, 26.85) == pytest.approx(91.0, abs=0.1)


def test_buffer_adds_in_power():
    total = noise_total.total_noise(1e-12, 150.0, 1e-9, 26.85)
    assert total == pytest.approx(math.hypot(91.0, 150.0), abs=0.1)


def test_track_term_adds_in_power():
    # 91, 150 and 60 uV make 185.4 uV
    total = noise_total.total_noise(1e-12, 150.0, 60.0, 26.85)
    assert total == pytest.approx(185.4, abs=0.1)
    assert noise_total.total_noise(1e-12, 60.0, 150.0, 26.85) == pytest.approx(total, abs=1e-9)


def write(folder, lines):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_main(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(sys, "argv", ["noise_total.py", str(folder)])
    status = noise_total.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return status, printed


@pytest.mark.parametrize("order", [(120.0, 60.0), (60.0, 120.0)])
def test_each_channel_printed_in_order(tmp_path, capsys, monkeypatch, order):
    write(tmp_path, ["hold_cap_ff = 1100"] + channel_lines(buffer=order) + poly_lines())
    status, printed = run_main(tmp_path, capsys, monkeypatch)
    assert status == 0
    expected = [noise_total.total_noise(1.1e-12, value, 18.0, 27) for value in order]
    assert printed["noise_uv"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("track, gain", [((30.0, 50.0), (0.9, 0.8)), ((50.0, 30.0), (0.8, 0.9))])
def test_track_term_through_the_buffer_gain(tmp_path, capsys, monkeypatch, track, gain):
    # 30 uV at 0.9 is 27 uV at the output, 50 uV at 0.8 is 40 uV
    write(tmp_path, ["hold_cap_ff = 1000"] + channel_lines(buffer=(150.0, 150.0), gain=gain, track=track)
          + poly_lines())
    status, printed = run_main(tmp_path, capsys, monkeypatch)
    assert status == 0
    expected = [27.0, 40.0] if track[0] == 30.0 else [40.0, 27.0]
    assert printed["track_output_uv"] == pytest.approx(expected, abs=0.001)
    ktc = math.sqrt(2 * noise_total.BOLTZMANN * 300.15 / 1e-12) * 1e6
    totals = [math.sqrt(ktc**2 + 150.0**2 + value**2) for value in expected]
    assert printed["noise_uv"] == pytest.approx(totals, abs=0.01)


def test_known_log(tmp_path, capsys, monkeypatch):
    # value lines of a tt run with the ngspice lines around them
    with open(os.path.join(CASES, "noise_known.log")) as handle:
        write(tmp_path, handle.read().splitlines())
    status, printed = run_main(tmp_path, capsys, monkeypatch)
    assert status == 0
    assert printed["track_output_uv"] == pytest.approx([19.843, 19.843], abs=0.001)
    assert printed["noise_uv"] == pytest.approx([179.735, 179.735], abs=0.001)


@pytest.mark.parametrize("lines", [
    ["buffer_noise_uv = 100", "buffer_noise_uv = 100"],
    ["hold_cap_ff = 1100", "buffer_noise_uv = 100"],
    ["hold_cap_ff = 1100", "buffer_noise_uv = nan", "buffer_noise_uv = 100"],
    ["hold_cap_ff = 1100", "buffer_noise_uv = abc", "buffer_noise_uv = 100"],
])
def test_missing_or_garbled_fails(tmp_path, monkeypatch, lines):
    write(tmp_path, lines + channel_lines()[2:] + poly_lines())
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(sys, "argv", ["noise_total.py", str(tmp_path)])
    assert noise_total.main() == 1


@pytest.mark.parametrize("change", [
    {"track": (20.0,)},
    {"track": ()},
    {"track": (20.0, 20.0, 20.0)},
    {"track": (20.0, "nan")},
    {"track": (20.0, "inf")},
    {"track": ("", 20.0)},
    {"track": (20.0, "0")},
    {"track": (20.0, "-20")},
    {"track": (20.0, "abc")},
    {"gain": (0.9,)},
    {"gain": (0.9, 0.9, 0.9)},
    {"gain": (0.9, "0")},
    {"gain": (0.9, "-0.9")},
    {"gain": (0.9, "nan")},
    {"gain": (0.9, 1.8)},
])
def test_missing_doubled_or_garbled_track_values_fail(tmp_path, capsys, monkeypatch, change):
    write(tmp_path, ["hold_cap_ff = 1100"] + channel_lines(**change) + poly_lines())
    status, printed = run_main(tmp_path, capsys, monkeypatch)
    assert status == 1
    assert "noise_uv" not in printed


def test_every_switch_is_taken_out_of_the_track_noise():
    # the switches' noise belongs to kT/C, so each track-mode switch and copy is subtracted
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        deck = handle.read()
    channel = deck[deck.index(".subckt track_channel"):deck.index(".ends", deck.index(".subckt track_channel"))]
    switches = re.findall(r"^(xsw[pn]|xdm[pn]) ", channel, re.M)
    print(f"track-mode switches: {switches}")
    assert len(switches) == 4
    assert len(re.findall(r"^xtrack[01] .* track_channel$", deck, re.M)) == 2
    for name in switches:
        assert deck.count(f'"onoise_total.m.xtrack{{$channel}}.{name}.msky130_fd_pr__nfet_01v8"^2') == 1, name


def test_missing_temperature_fails(tmp_path, monkeypatch):
    write(tmp_path, ["hold_cap_ff = 1100"] + channel_lines() + poly_lines())
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setattr(sys, "argv", ["noise_total.py", str(tmp_path)])
    assert noise_total.main() == 1


def test_lone_resistor_at_4ktr():
    # 2 kohm at 27 C is 5.757 nV/rtHz
    assert thermal_density(2000.0, 26.85) == pytest.approx(5.757e-9, rel=1e-3)
    ratios = noise_total.thermal_ratios([2000.0, 500.0], [thermal_density(2000.0, 27), thermal_density(500.0, 27)], 27)
    assert ratios == pytest.approx([1.0, 1.0], abs=1e-6)
    noise_total.check_thermal(ratios)


@pytest.mark.parametrize("scale", [math.sqrt(2), 1 / math.sqrt(2), 1e-3, 1.006])
def test_doubled_halved_or_silent_resistor_fails(scale):
    # a copied noise current on top of the kit's own doubles the power
    ratios = noise_total.thermal_ratios([2000.0], [scale * thermal_density(2000.0, 27)], 27)
    with pytest.raises(noise_total.LogError):
        noise_total.check_thermal(ratios)


def test_resistor_read_at_the_wrong_temperature_fails():
    ratios = noise_total.thermal_ratios([2000.0], [thermal_density(2000.0, 85)], 27)
    assert ratios[0] == pytest.approx(358.15 / 300.15, rel=1e-6)
    with pytest.raises(noise_total.LogError):
        noise_total.check_thermal(ratios)


@pytest.mark.parametrize("ohms, densities", [([], []), ([2000.0], []), ([2000.0, 1000.0], [5.76e-9])])
def test_unpaired_resistor_lines_fail(ohms, densities):
    with pytest.raises(noise_total.LogError):
        noise_total.thermal_ratios(ohms, densities, 27)


@pytest.mark.parametrize("extra", [
    [],
    ["poly_ohm = 2000"],
    ["poly_ohm = 2000", "poly_density = "],
    ["poly_ohm = 2000", "poly_density = 0"],
])
def test_missing_or_garbled_resistor_lines_fail(tmp_path, monkeypatch, extra):
    write(tmp_path, ["hold_cap_ff = 1100"] + channel_lines() + extra)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(sys, "argv", ["noise_total.py", str(tmp_path)])
    assert noise_total.main() == 1


def test_doubled_resistor_noise_fails_the_estimate(tmp_path, monkeypatch):
    write(tmp_path, ["hold_cap_ff = 1100"] + channel_lines() + poly_lines(scale=math.sqrt(2)))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(sys, "argv", ["noise_total.py", str(tmp_path)])
    assert noise_total.main() == 1


def test_every_kit_resistor_type_is_read_alone():
    # each poly type in the cells has its lone resistor in the noise bench
    used = set()
    for path in glob.glob(os.path.join(ROOT, "spice", "*.spice")):
        with open(path) as handle:
            used.update(re.findall(r"sky130_fd_pr__res_\w+", handle.read()))
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        lone = set(re.findall(r"^xpoly\d+ .*?(sky130_fd_pr__res_\w+)", handle.read(), re.M))
    print(f"resistor types in the cells: {sorted(used)}")
    assert used, "no kit resistor found in the cells"
    assert used <= lone, f"not read alone in the noise bench: {sorted(used - lone)}"


@pytest.mark.parametrize("corner, temperature", [("tt", 27.0), ("ss_hot", 85.0)])
def test_kit_poly_resistor_noise_is_4ktr(tmp_path, corner, temperature):
    # the lone resistor through the kit's models, as the noise bench sees it
    out = tmp_path / "run"
    command = ["signoff", "sim", "tests/cases/noise_poly.toml", "noise_poly", "--corner", corner, "--out", str(out)]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = noise_total.read_values(str(out / "spec" / "noise_poly" / corner / "run.log"))
    ratios = noise_total.thermal_ratios(values["poly_ohm"], values["poly_density"], temperature)
    print(f"{corner}: {values['poly_ohm'][0]:.1f} ohm, noise {ratios[0]:.5f} of 4kTR")
    assert len(ratios) == 1
    noise_total.check_thermal(ratios)
