"""README results table tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results  # noqa: E402


@pytest.mark.parametrize("limit, worst, expected", [
    ("at least 50", "64.5", "14.5"),
    ("at most -60", "-91.6", "31.6"),
    ("at most 200", "276.9", "-76.9"),
    ("at least -10, at most 10", "6.2", "3.8"),
    ("at least -10, at most 10", "-6.2", "3.8"),
    ("at least 0, at most 500", "821.5", "-321.5"),
    ("at least 1", "", ""),
])
def test_margin_to_the_nearest_bound(limit, worst, expected):
    assert results.margin(limit, worst) == expected


def test_margin_column_follows_worst():
    table = "\n".join(["| Row | Limit | Worst | Unit |", "|---|---|---|---|",
                       "| a | at least 1 | 3 | GHz |", "| b | at most 2 | 5 | dB |"])
    lines = results.with_margins(table).splitlines()
    assert lines[0] == "| Row | Limit | Worst | Margin | Unit |"
    assert lines[2] == "| a | at least 1 | 3 | 2 | GHz |"
    assert lines[3] == "| b | at most 2 | 5 | -3 | dB |"


def test_table_without_limits_fails():
    with pytest.raises(ValueError):
        results.with_margins("| Row | Worst |\n|---|---|\n| a | 1 |")


def test_source_column_follows_status():
    table = "\n".join(["| Row | Limit | Worst | Status |", "|---|---|---|---|",
                       "| Image | at most -60 | -90 | met |", "| Noise | at most 200 | 178 | met |"])
    lines = results.with_sources(table, {"Image": "extracted core", "Noise": "schematic"}).splitlines()
    assert lines[0] == "| Row | Limit | Worst | Status | From |"
    assert lines[2].endswith("| extracted core |")
    assert lines[3].endswith("| schematic |")


def test_row_in_no_configuration_fails():
    table = "| Row | Limit | Worst | Status |\n|---|---|---|---|\n| Lost | at most 1 | 0 | met |"
    with pytest.raises(ValueError):
        results.with_sources(table, {"Image": "extracted core"})


def test_every_row_of_the_configuration_has_a_source():
    root = os.path.join(os.path.dirname(__file__), "..")
    sources = results.row_sources(os.path.join(root, "signoff", "bentis.toml"))
    print(f"{len(sources)} rows with a source")
    assert len(sources) >= 20
    assert set(sources.values()) <= set(results.SOURCES.values())


def test_rst_table_keeps_every_cell():
    table = "| Row | Worst |\n| --- | --- |\n| a*b | 3 |\n| c |  |"
    text = results.to_rst(table)
    print(text)
    assert text.splitlines()[:3] == [".. list-table::", "   :header-rows: 1", ""]
    assert "   * - a\\*b" in text and "     - 3" in text
    assert text.count("* -") == 3


def test_missing_markers_leave_both_files_alone(tmp_path, monkeypatch):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text("| Row | Limit | Worst | Status |\n|---|---|---|---|\n")
    (tmp_path / "run.commit").write_text("0123456789ab\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text("no markers here\n")
    monkeypatch.chdir(os.path.join(os.path.dirname(__file__), ".."))
    monkeypatch.setattr(sys, "argv", ["results.py", str(run), str(readme), str(datasheet)])
    assert results.main() == 1
    assert "old" in readme.read_text()
    assert datasheet.read_text() == "no markers here\n"


def write_run(tmp_path, stamp):
    # a run of one row, its commit stamp beside it, and both documents with markers
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    row = "Power from the supply, whole circuit running"
    (run / "spec" / "table.md").write_text(f"| Row | Limit | Worst | Status |\n|---|---|---|---|\n| {row} | at most 9 | 7 | met |\n")
    if stamp is not None:
        (tmp_path / "run.commit").write_text(stamp)
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text(f"head\n{results.RST_BEGIN}\nold\n{results.RST_END}\ntail\n")
    return [str(run), str(readme), str(datasheet)]


@pytest.mark.parametrize("stamp, named", [("0123456789ab\n", "of commit 0123456789ab."),
                                          ("0123456789ab-dirty\n", "of commit 0123456789ab with uncommitted changes.")])
def test_table_names_the_commit_of_the_run(tmp_path, monkeypatch, stamp, named):
    arguments = write_run(tmp_path, stamp)
    monkeypatch.chdir(os.path.join(os.path.dirname(__file__), ".."))
    monkeypatch.setattr(sys, "argv", ["results.py", *arguments])
    assert results.main() == 0
    text = open(arguments[1]).read()
    assert named in text and "old" not in text


@pytest.mark.parametrize("stamp", [None, "", "not a commit\n"])
def test_run_without_a_commit_stamp_fails(tmp_path, monkeypatch, stamp):
    arguments = write_run(tmp_path, stamp)
    monkeypatch.chdir(os.path.join(os.path.dirname(__file__), ".."))
    monkeypatch.setattr(sys, "argv", ["results.py", *arguments])
    assert results.main() == 1
    assert "old" in open(arguments[1]).read()
