"""Logic bench tests"""

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


def copy_tree(destination):
    for folder in ("rtl", "benches", "tests/faults"):
        shutil.copytree(os.path.join(ROOT, folder), os.path.join(destination, folder))


def test_known_good_log():
    assert logic.parse_file(case("logic_good.log")) == (27176, 0)


def test_failures_are_counted():
    assert logic.parse_file(case("logic_failing.log")) == (27185, 3)


@pytest.mark.parametrize("name", ["logic_garbled.log", "logic_missing.log", "logic_timeout.log",
                                  "logic_twice.log", "logic_nochecks.log", "logic_absent.log"])
def test_bad_log_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse_file(case(name))


def test_clean_design_prints_one_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("failures")]
    assert lines == ["failures = 0"]


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    copy_tree(tmp_path / "tree")
    source = tmp_path / "tree" / "rtl" / "bentis_seq.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(str(tmp_path / "tree")) == 1
    assert "failures" not in capsys.readouterr().out


def test_wrong_tag_phase_fails(tmp_path, monkeypatch, capsys):
    tree = tmp_path / "tree"
    copy_tree(tree)
    patch = tree / "tests" / "faults" / "tag_wrong_phase.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(str(tree)) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("failures")]
    assert len(lines) == 1 and int(lines[0].split("=")[1]) > 0


COSIM_EDGES_NS = {
    "bias_en_ns": 45.0,
    "rst_n_ns": 125.0,
    "acquire0_rise_ns": 140.0,
    "acquire0_fall_ns": 150.0,
    "acquire1_rise_ns": 150.0,
    "conv0_rise_ns": 150.0,
    "residue0_rise_ns": 155.0,
    "residue0_fall_ns": 160.0,
    "tag_rise_ns": 160.0,
}


def test_sequencer_runs_in_ngspice(tmp_path):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the path"

    # compile as make does, then run the d_cosim deck
    image = tmp_path / "bentis_seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), os.path.join(ROOT, "rtl", "bentis_seq.sv")],
                   check=True, capture_output=True)
    deck = tmp_path / "cosim.sp"
    deck.write_text(open(case("logic_cosim.sp")).read().replace("SEQUENCER_IMAGE", str(image)))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "in the past" not in output

    # every edge within 0.1 ns of its clock edge, no unknown before the release
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=":
            found[fields[0]] = float(fields[2])
    for name, expected in COSIM_EDGES_NS.items():
        assert name in found, f"{name} not measured:\n{output}"
        assert abs(found[name] * 1e9 - expected) < 0.1, f"{name} = {found[name] * 1e9:.3f} ns, expected {expected}"
    assert found["unknown"] == 0.0
