"""Buffer DC transfer measures"""

import os
import re

import numpy as np
import pytest

from spice_measure import ROOT, assemble, bench_text, simulate

INPUT = np.round(np.arange(0.15, 0.75 + 1e-9, 0.005), 6)
CURVE = 0.05


def devices():
    # transistors of the buffer schematic under the bench's own instance name
    instance = next(line.split()[0] for line in bench_text("buffer_dc.sp").splitlines()
                    if line.split() and line.split()[-1] == "bentis_fvf")
    with open(os.path.join(ROOT, "spice", "bentis_fvf.spice")) as handle:
        found = re.findall(r"^(x\w+)\s.*?\b(sky130_fd_pr__[np]fet\w*)", handle.read(), re.MULTILINE)
    assert len(found) >= 10
    return [f"@m.{instance}.{name}.m{model}" for name, model in found]


def sweep(gains, margins, leave_out=None):
    # outputs with a slope falling by 2 * CURVE per volt, margins with one minimum each
    rise = INPUT - 0.15
    columns = {"v(v-sweep)": INPUT, "v(inp)": INPUT,
               "v(outp)": 0.05 + gains[0] * INPUT - CURVE * rise ** 2,
               "v(outn)": 0.95 - gains[1] * INPUT + CURVE * rise ** 2}
    for index, (device, margin) in enumerate(margins.items()):
        if device == leave_out:
            continue
        lowest = INPUT[(17 * index + 5) % len(INPUT)]
        drain = 0.6 + 0.1 * np.sin(7 * INPUT + index)
        columns[f"v({device}[vds])"] = drain
        columns[f"v({device}[vdsat])"] = drain - margin - 0.5 * (INPUT - lowest) ** 2
    lines = ["Title: buffer sweep", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {len(INPUT)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(columns)]
    lines.append("Values:")
    for point in range(len(INPUT)):
        values = [f"{column[point]:.15e}" for column in columns.values()]
        lines.append(f" {point}\t" + "\n\t".join(values))
        lines.append("")
    return "\n".join(lines) + "\n"


def run(tmp_path, gains=(0.95, 0.98), smallest=None, leave_out=None):
    margins = {device: 0.080 + 0.010 * index for index, device in enumerate(devices())}
    if smallest:
        margins[smallest] = 0.042
    raw = sweep(gains, margins, leave_out)
    return simulate(assemble("buffer_dc_sweep.sp", "buffer_dc.sp", probed=False), tmp_path, {"sweep.raw": raw})


def test_margin_is_the_smallest_of_every_device(tmp_path):
    # each device in turn carries the smallest margin
    for device in devices():
        result = run(tmp_path / device.split(".")[2], smallest=device)
        assert not result.void, result.errors
        assert result.values("sat_margin_mv") == [pytest.approx(42, abs=0.01)], device


@pytest.mark.parametrize("gains", [(0.95, 0.98), (0.98, 0.95)])
def test_gain_is_the_smaller_side_at_its_lowest(tmp_path, gains):
    # the slope is lowest at the top of the sweep
    result = run(tmp_path, gains=gains)
    assert not result.void, result.errors
    assert result.values("gain") == [pytest.approx(min(gains) - 1.2 * CURVE, abs=1e-3)]
    assert result.values("sat_margin_mv") == [pytest.approx(80, abs=0.01)]


def test_missing_device_fails(tmp_path):
    result = run(tmp_path, leave_out=devices()[-1])
    assert result.void or not result.values("sat_margin_mv")
