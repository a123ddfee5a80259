"""Finger merge tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def finger(name, drain, gate, source, width=5, ad=0.58, source_area=0.33, length=0.15):
    return (f"{name} {drain} {gate} {source} vss {NFET} ad={ad} pd={2 * ad + 4} as={source_area} "
            f"ps={2 * source_area + 4} w={width} l={length}\n")


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def sizes(words):
    return dict(word.split("=") for word in words[6:])


def test_fingers_merge_into_one_device():
    lines = [".subckt cell a b g vss\n", finger("X0", "a", "g", "b", ad=0.6, source_area=0.3),
             finger("X1", "a", "g", "b", ad=0.3, source_area=0.6), finger("X2", "b", "g", "a", ad=0.9, source_area=0.3),
             "Cw0 a b 1e-15\n", ".ends cell\n"]
    merged, fingers, count = merge_fingers.merge(lines)
    assert (fingers, count) == (3, 1)
    (words,) = devices(merged)
    assert words[1:5] == ["a", "g", "b", "vss"]
    values = sizes(words)
    assert (float(values["w"]), values["nf"]) == (15, "3")
    # the flipped finger's drain area sits on a, which is the merged device's drain
    assert float(values["ad"]) == pytest.approx(0.6 + 0.3 + 0.3)
    assert float(values["as"]) == pytest.approx(0.3 + 0.6 + 0.9)
    assert "Cw0 a b 1e-15\n" in merged


def test_logic_fingers_share_a_multiplicity():
    lines = [".subckt cell a b g vss\n", finger("X0", "a", "g", "b", width=2, ad=0.6, source_area=0.2),
             finger("X1", "b", "g", "a", width=2, ad=0.6, source_area=0.4), ".ends cell\n"]
    merged, fingers, count = merge_fingers.merge(lines)
    assert (fingers, count) == (2, 1)
    (words,) = devices(merged)
    values = sizes(words)
    assert "nf" not in values
    assert (float(values["w"]), values["m"], values["mult"]) == (2, "2", "2")
    assert float(values["ad"]) == pytest.approx((0.6 + 0.4) / 2)
    assert float(values["as"]) == pytest.approx((0.2 + 0.6) / 2)


@pytest.mark.parametrize("other", [finger("X1", "a", "h", "b"), finger("X1", "a", "g", "c"),
                                   finger("X1", "a", "g", "b", width=6), finger("X1", "a", "g", "b", length=0.5)])
def test_unequal_fingers_stay_apart(other):
    lines = [".subckt cell a b c g h vss\n", finger("X0", "a", "g", "b"), other, ".ends cell\n"]
    merged, fingers, count = merge_fingers.merge(lines)
    assert (fingers, count) == (2, 2)
    assert len(devices(merged)) == 2


def test_order_of_fingers_does_not_matter():
    first = [finger("X0", "a", "g", "b", ad=0.5), finger("X1", "b", "g", "a", ad=0.7)]
    results = []
    for fingers in (first, first[::-1]):
        merged, _, _ = merge_fingers.merge([".subckt cell a b g vss\n", *fingers, ".ends cell\n"])
        (words,) = devices(merged)
        drain_side = float(sizes(words)["ad"]) if words[1] == "a" else float(sizes(words)["as"])
        results.append(drain_side)
    assert results[0] == pytest.approx(results[1])


@pytest.mark.parametrize("line", [f"X0 a g b vss {NFET} ad=0.5 pd=2 as=0.5 ps=2 w=two l=0.15\n",
                                  f"X0 a g b vss {NFET} ad=0.5 pd=2 as=0.5 ps=2 w=2\n",
                                  f"X0 a g b vss {NFET} ad=0.5 pd=2 as=0.5 ps=2 w=2 l=0.15 nf=2\n",
                                  f"X0 a g b vss {NFET} ad=0.5 pd=2 as=0.5 ps=2 w=2 l=0.15 stray\n"])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt cell a b g vss\n", line, ".ends cell\n"])


def test_missing_or_empty_netlist_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    for source in (tmp_path / "absent.spice", empty):
        monkeypatch.setattr(sys, "argv", ["merge_fingers.py", str(source), str(tmp_path / "out.spice")])
        assert merge_fingers.main() == 1
        assert not (tmp_path / "out.spice").exists()

