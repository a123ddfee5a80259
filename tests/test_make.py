"""Make targets build what they simulate"""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def dry_run(target, *variables):
    # every command that the target would run on a fresh clone, in order
    if shutil.which("make") is None:
        pytest.fail("make is missing")
    result = subprocess.run(["make", "-n", "-B", target, *variables], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def position(commands, text):
    index = commands.find(text)
    assert index >= 0, f"{text!r} is not run"
    return index


@pytest.mark.parametrize("target, simulation", [
    ("interleave", "signoff sim signoff/bentis.toml interleave"),
    ("bench", "signoff sim signoff/bentis.toml clkgen"),
    ("budget-sweep", "signoff sim signoff/bentis.toml budget_sweep"),
])
def test_target_builds_layout_and_extraction_first(target, simulation):
    print(f"make -n -B {target}")
    commands = dry_run(target, "BENCH=clkgen")
    drawn = position(commands, "../../layout/$cell.tcl")
    top = position(commands, "signoff extract signoff/bentis_top.toml")
    core = position(commands, "signoff extract signoff/bentis_core.toml")
    sequencer = position(commands, "iverilog")
    simulated = position(commands, simulation)
    assert drawn < top < simulated
    assert drawn < core < simulated
    assert sequencer < simulated


def test_every_layout_cell_is_drawn():
    # the cells the core and the top level place, before them
    commands = dry_run("layout")
    line = next(line for line in commands.splitlines() if "for cell in" in line)
    cells = line.split("for cell in", 1)[1].split(";", 1)[0].split()
    assert cells[-2:] == ["bentis_core", "bentis_top"]
    for cell in ("bentis_bootsw", "bentis_hold", "bentis_clkgen", "bentis_fvf", "bentis_bias"):
        assert cell in cells[:-2]
        assert os.path.isfile(os.path.join(ROOT, "layout", f"{cell}.tcl"))
