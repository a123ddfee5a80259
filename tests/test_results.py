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
