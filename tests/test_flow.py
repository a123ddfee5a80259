"""Flow bench tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize("name, expected", [("flow_report_hold.json", 0.0786404),
                                            ("flow_report_setup.json", -0.215)])
def test_worst_of_setup_and_hold(name, expected):
    assert flow.worst_slack(case(name), case("flow_finish.rpt")) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_report_missing.json", "flow_report_text.json",
                                  "flow_report_garbled.json", "flow_report_absent.json"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case(name), case("flow_finish.rpt"))


@pytest.mark.parametrize("name", ["flow_finish_fast_only.rpt", "flow_finish_absent.rpt"])
def test_untimed_corner_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_report_hold.json"), case(name))


def test_routing_violations_add_up():
    assert flow.route_violations(case("flow_route_clean.json")) == 0
    assert flow.route_violations(case("flow_route_dirty.json")) == 4


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_absent.json"])
def test_bad_routing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


def test_drc_markers_counted():
    assert flow.drc_violations(case("flow_drc_clean.lyrdb")) == 0
    assert flow.drc_violations(case("flow_drc_dirty.lyrdb")) == 2


@pytest.mark.parametrize("name", ["flow_drc_garbled.lyrdb", "flow_drc_norules.lyrdb",
                                  "flow_drc_absent.lyrdb"])
def test_bad_drc_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case(name))


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(str(tmp_path)) == 1
    out = capsys.readouterr().out
    assert "worst_slack_ns" not in out and "violations =" not in out


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    # a flow folder whose make stops at once
    home = tmp_path / "orfs"
    (home / "platforms" / "sky130hd" / "drc").mkdir(parents=True)
    (home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc").write_text("deep\nthreads(4)\n")
    (home / "Makefile").write_text("finish:\n\tfalse\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    assert flow.main(str(tmp_path)) == 1
    out = capsys.readouterr().out
    assert "worst_slack_ns" not in out and "violations =" not in out
