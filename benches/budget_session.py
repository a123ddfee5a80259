#!/usr/bin/env python3
"""Per-channel gain, offset, sampling delay and time constant"""

import csv
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import budget  # noqa: E402
import spectrum  # noqa: E402

INPUT_FREQUENCY = 115 / 256 * 100e6

# sampling instants: sample n by channel n % 2 on the clock falling at FIRST + n * PERIOD
FIRST = 30.025e-9
PERIOD = 10e-9

# reads against the sampling edge: each SAR 0.1 ns before it opens, each hold node in track
READ_DELAY = 10.2e-9
TRACK_READ = -0.5e-9

# triangle input, differential volts at the source
# The triangle repeats with the sample period, so every sampling instant of
# either channel sees the same level and slope. It peaks a quarter period
# either side of its crossing, at 0.5 V.
SLOPE = 0.2e9
SHIFT = 1e-9
AMPLITUDE = SLOPE * PERIOD / 4
COMMON_MODE = 0.45
GRID_START = -0.2e-9
GRID_STEP = 40e-12
GRID_POINTS = 21

# runs in time order: name, direction, crossing this far ahead of the clock edge
# This order cancels a linear drift of the offset in the delay sum.
RUNS = (("rise_early", 1, SHIFT), ("fall_early", -1, SHIFT),
        ("fall_late", -1, -SHIFT), ("rise_late", 1, -SHIFT))

# six samples a run, the middle two read
# Each read sample, the three samples before it and the one after belong to
# its run, so that both channels read with the same history. Earlier samples
# leave up to 5e-4 of themselves in a reading; with four samples a run and the
# last two read, the gains read 3e-4 apart at ss_cold with nominal devices.
FIRST_RUN_SAMPLE = 0
RUN_LENGTH = 6
READ_POSITIONS = (3, 4)


class MeasureError(Exception):
    pass


def run_of(sample):
    index = (sample - FIRST_RUN_SAMPLE) // RUN_LENGTH
    return RUNS[min(max(index, 0), len(RUNS) - 1)]


def read_samples():
    # (run, channel, sample) of every read
    reads = []
    for index, (name, _, _) in enumerate(RUNS):
        for position in READ_POSITIONS:
            sample = FIRST_RUN_SAMPLE + index * RUN_LENGTH + position
            reads.append((name, sample % 2, sample))
    return reads


def input_points():
    # trough and peak of every period, crossing at FIRST + n * PERIOD - shift
    last = FIRST_RUN_SAMPLE + len(RUNS) * RUN_LENGTH
    points = []
    for sample in range(-3, last + 1):
        _, direction, shift = run_of(sample)
        crossing = FIRST + sample * PERIOD - shift
        points.append((crossing - PERIOD / 4, -direction * AMPLITUDE))
        points.append((crossing + PERIOD / 4, direction * AMPLITUDE))

    # Put extra points on the ramp every 40 ps around each read sampling edge.
    # Each is a break point, which holds the time step there. With the step
    # left to the error control alone, the channels' gains read 3e-4 apart at
    # ss_cold with nominal devices, an image of -77 dBc.
    for _, _, sample in read_samples():
        _, direction, shift = run_of(sample)
        edge = FIRST + sample * PERIOD
        for step in range(GRID_POINTS):
            time = edge + GRID_START + step * GRID_STEP
            points.append((time, direction * SLOPE * (time - edge + shift)))
    points.sort()

    # start at the operating point on the line through the first points
    index = next(index for index, (time, _) in enumerate(points) if time > 0)
    (before, low), (after, high) = points[index - 1], points[index]
    return [(0.0, low + (high - low) * (0 - before) / (after - before))] + points[index:]


def stop_time():
    return FIRST + max(sample for _, _, sample in read_samples()) * PERIOD + READ_DELAY + 0.1e-9


def deck(header, netlist):
    lines = [
        "* BENTIS budget session",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/bentis_channel.spice",
        f".include {ROOT}/spice/bentis_core.spice",
        f".include {ROOT}/spice/bentis_top.spice",
        f".include {ROOT}/benches/sar_load.spice",
        "vdd vdd 0 {vdd}",
        "iref vdd ibias 20u",
        "vclk clksrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)",
        "rclk clksrc clk 50",
        # The bias is enabled from the operating point, so the first samples are
        # settled. Reset is released after one falling clock edge, which clears
        # the run flip-flop from whatever state the operating point left it in;
        # released before it, 4 of 40 mismatch samples at ss_cold gave no valid reading.
        "ven en 0 {vdd}",
        "vrst rst_n 0 pwl(0 0 15n 0 15.05n {vdd})",
    ]
    for side, sign in (("p", 1), ("n", -1)):
        pwl = " ".join(f"{time:.8g} {COMMON_MODE + sign * value / 2:.8g}" for time, value in input_points())
        lines.append(f"vin{side} in{side}_emf 0 pwl({pwl})")
        lines.append(f"rin{side} in{side}_emf in{side} 25")
    lines += [
        "xtop vdd 0 clk en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top",
    ]

    # SAR loads as in operation: acquire from 1 ns after the channel samples
    # to 10.3 ns, residue from 11.3 ns to 0.5 ns before the next acquisition
    for channel in (0, 1):
        start = FIRST + channel * PERIOD
        lines.append(f"vacq{channel} acquire{channel} 0 pulse(0 3.3 {(start + 0.975e-9) * 1e9:.4g}n"
                     " 50p 50p 9.25n 20n)")
        lines.append(f"vres{channel} reset{channel} 0 pulse(0 3.3 {(start + 1.275e-9 + PERIOD) * 1e9:.4g}n"
                     " 50p 50p 9.15n 20n)")
    lines += [
        "vresp residuep 0 0.70",
        "vresn residuen 0 1.20",
        "xsar0p out0p 0 acquire0 reset0 residuep bentis_sar_load",
        "xsar0n out0n 0 acquire0 reset0 residuen bentis_sar_load",
        "xsar1p out1p 0 acquire1 reset1 residuep bentis_sar_load",
        "xsar1n out1n 0 acquire1 reset1 residuen bentis_sar_load",
        ".control",
        "set num_threads=1",
        "save v(xsar0p.sar) v(xsar0n.sar) v(xsar1p.sar) v(xsar1n.sar) v(xtop.hold0p)"
        " v(xtop.hold0n) v(xtop.hold1p) v(xtop.hold1n)",
        # a step of a fiftieth of the run leaves the time step to the error control
        f"tran {stop_time() / 50:.4e} {stop_time():.6e}",
        "let sar_0 = v(xsar0p.sar) - v(xsar0n.sar)",
        "let sar_1 = v(xsar1p.sar) - v(xsar1n.sar)",
        "let hold_0 = v(xtop.hold0p) - v(xtop.hold0n)",
        "let hold_1 = v(xtop.hold1p) - v(xtop.hold1n)",
    ]
    for name, channel, sample in read_samples():
        edge = FIRST + sample * PERIOD
        lines.append(f"meas tran out_{name}_ch{channel} find sar_{channel} at={edge + READ_DELAY:.6e}")
        lines.append(f"meas tran hold_{name}_ch{channel} find hold_{channel} at={edge + TRACK_READ:.6e}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


MEASURE = re.compile(r"^(\w+)\s*=\s*(.*)$")


def measure_names():
    return [f"{kind}_{name}_ch{channel}" for name, channel, _ in read_samples() for kind in ("out", "hold")]


def parse(log):
    # every measure named by run and channel, printed once, as a finite number
    expected = set(measure_names())
    values = {}
    for line in log.splitlines():
        text = line.strip()
        lowered = text.lower()
        if lowered.startswith("error") or ("failed" in lowered and "meas" in lowered):
            raise MeasureError(f"ngspice: {text}")
        match = MEASURE.match(text)
        if not match or match.group(1) not in expected:
            continue
        name = match.group(1)
        if name in values:
            raise MeasureError(f"measure {name} printed twice")
        try:
            value = float(match.group(2).strip())
        except ValueError:
            raise MeasureError(f"measure {name} is not a number: {match.group(2).strip()}") from None
        if not math.isfinite(value):
            raise MeasureError(f"measure {name} is not finite")
        values[name] = value
    missing = [name for name in measure_names() if name not in values]
    if missing:
        raise MeasureError("missing measures: " + ", ".join(missing))
    return values


def run_sums(values, kind, channel):
    # Each reading is o + G * direction * SLOPE * (t + shift), where t is the
    # instant that the reading stands for, against the clock edge. Then
    #   P = rise_early + rise_late - fall_early - fall_late = 4 G SLOPE t
    #   Q = rise_early - rise_late - fall_early + fall_late = 4 G SLOPE SHIFT
    # and the offset and every even-order term cancel.
    readings = {name: values[f"{kind}_{name}_ch{channel}"] for name, _, _ in RUNS}
    total = readings["rise_early"] + readings["rise_late"] - readings["fall_early"] - readings["fall_late"]
    spread = readings["rise_early"] - readings["rise_late"] - readings["fall_early"] + readings["fall_late"]
    return total, spread, sum(readings.values()) / len(readings)


def channel_figures(values):
    # instant and gain from the SAR readings, time constant from the hold node in track
    figures = {}
    for channel in (0, 1):
        total, spread, mean = run_sums(values, "out", channel)
        gain = spread / (4 * SLOPE * SHIFT)
        if not 0.5 < gain < 1.5:
            raise MeasureError(f"channel {channel} gain {gain:.3f} is not a working channel")
        instant = SHIFT * total / spread

        # In track the hold node follows the source with unity gain and lags
        # the ramp by its time constant, so it stands for TRACK_READ - tau.
        hold_total, hold_spread, _ = run_sums(values, "hold", channel)
        track_gain = hold_spread / (4 * SLOPE * SHIFT)
        if not 0.9 < track_gain < 1.1:
            raise MeasureError(f"channel {channel} track gain {track_gain:.3f} is not a tracking channel")
        tau = TRACK_READ - SHIFT * hold_total / hold_spread
        if not 0 < tau < 2e-9:
            raise MeasureError(f"channel {channel} time constant {tau} is out of range")
        if abs(instant) > 2e-9:
            raise MeasureError(f"channel {channel} sampling instant {instant} is out of range")

        # the effective instant already holds the lag, so the switch opens tau later
        figures[channel] = {"gain": gain, "offset": mean, "tau": tau, "instant": instant,
                            "delay": instant + tau}
    return figures


def spur_figures(figures, environment):
    # image and mismatch SNR of the error budget, and the yield flags for the rows
    channels = [{"gain": figures[k]["gain"], "offset_v": figures[k]["offset"],
                 "delay_s": figures[k]["delay"], "tau_s": figures[k]["tau"]} for k in (0, 1)]
    snr = budget.mismatch_snr_db(INPUT_FREQUENCY, *channels)
    result = {"image_model_dbc": -snr, "snr_db": snr}
    for flag, variable in (("snr_ok", "SIGNOFF_SNR_FLOOR_DB"), ("snr_stretch_ok", "SIGNOFF_SNR_STRETCH_DB")):
        if variable in environment:
            result[flag] = 1 if snr >= float(environment[variable]) else 0
    return channels, result


SWEEP = os.path.join(ROOT, "model", "budget_sweep.csv")
SWEEP_HEADER = ("sample", "image_model_dbc")


def read_sweep(path):
    # recorded predicted image of every tt sample, nominal devices as sample 0
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not rows or tuple(rows[0]) != SWEEP_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(SWEEP_HEADER)}")
    recorded = {}
    for row in rows[1:]:
        try:
            sample, image = int(row[0]), float(row[1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: not a sample and an image: {','.join(row)}") from None
        if len(row) != 2 or not math.isfinite(image) or sample in recorded:
            raise MeasureError(f"{path}: bad row {','.join(row)}")
        recorded[sample] = image
    if len(recorded) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return recorded


def largest_sample(recorded):
    # the mismatch sample with the largest recorded image, nominal devices left out
    samples = [sample for sample in recorded if sample != 0]
    if not samples:
        raise MeasureError("the sweep holds no mismatch sample")
    return max(samples, key=lambda sample: (recorded[sample], -sample))


def agreement_db(sample, predicted, recorded, transient=None):
    # On the largest recorded sample, the worse of budget against transient and
    # prediction against record; on any other, how far the prediction rose above
    # its record, since a rise could make another sample the largest.
    if sample not in recorded:
        raise MeasureError(f"sample {sample} is not in the sweep")
    if sample == largest_sample(recorded):
        if transient is None:
            raise MeasureError(f"sample {sample} needs its whole-circuit record")
        return max(abs(predicted - transient), abs(predicted - recorded[sample]))
    return max(predicted - recorded[sample], 0.0)


def simulate(path, folder, log_path):
    # one ngspice batch run, its log kept beside the deck
    print(f"budget: simulating {path}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode} on {path}")
    return log


INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def expand(path):
    # the deck with every project include written in place and $ROOT resolved
    # ngspice leaves $ROOT in an included file as it is, so the sequencer's
    # path in the drive would not resolve.
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            match = INCLUDE.match(line.strip())
            if match:
                lines.append(expand(os.path.join(ROOT, match.group(1))))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines)


def whole_circuit_image(header, netlist, folder):
    # the interleaved record of this same sample, as the interleave testbench takes it
    record = os.path.join(folder, "record")
    os.makedirs(record, exist_ok=True)
    body = expand(os.path.join(ROOT, "benches", "interleave.sp")).split("\n", 1)[1]
    path = os.path.join(record, "interleave.sp")
    with open(path, "w") as handle:
        handle.write(f"* BENTIS interleaved record of one budget sample\n.include {header}\n.include {netlist}\n{body}")
    simulate(path, record, os.path.join(record, "interleave.log"))
    try:
        return spectrum.figures(record)["image_dbc"]
    except spectrum.RecordError as error:
        raise MeasureError(f"the interleaved record: {error}") from None


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not netlist:
        print("budget: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    path = os.path.join(folder, "budget_session.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist))
    try:
        log = simulate(path, folder, os.path.join(folder, "budget_session.log"))
        figures = channel_figures(parse(log))
    except MeasureError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for channel in (0, 1):
        result = figures[channel]
        print(f"gain_ch{channel} = {result['gain']:.6f}")
        print(f"offset_ch{channel}_mv = {result['offset'] * 1e3:.4f}")
        print(f"delay_ch{channel}_ps = {result['delay'] * 1e12:.3f}")
        print(f"tau_ch{channel}_ps = {result['tau'] * 1e12:.3f}")
    print(f"skew_ps = {(figures[1]['instant'] - figures[0]['instant']) * 1e12:.4f}")
    print(f"offset_diff_mv = {(figures[0]['offset'] - figures[1]['offset']) * 1e3:.4f}")
    channels, spurs = spur_figures(figures, os.environ)
    budget.write_record(os.path.join(folder, "channels.csv"), channels)
    print(f"image_model_dbc = {spurs['image_model_dbc']:.4f}")
    print(f"snr_db = {spurs['snr_db']:.4f}")
    for flag in ("snr_ok", "snr_stretch_ok"):
        if flag in spurs:
            print(f"{flag} = {spurs[flag]}")

    # agreement with the recorded sweep, at tt only, where the sweep was taken
    # The sweep's own bench (--sweep) records the predictions that this compares with.
    if os.environ.get("SIGNOFF_CORNER") == "tt" and "--sweep" not in sys.argv[1:]:
        seed = os.environ.get("SIGNOFF_SEED", "")
        try:
            sample = int(seed) if seed else 0
            recorded = read_sweep(SWEEP)
            transient = None
            if sample == largest_sample(recorded):
                transient = whole_circuit_image(header, netlist, folder)
                print(f"image_transient_dbc = {transient:.4f}")
            agreement = agreement_db(sample, spurs["image_model_dbc"], recorded, transient)
        except (MeasureError, ValueError) as error:
            print(f"budget: {error}", file=sys.stderr)
            return 1
        print(f"image_recorded_dbc = {recorded[sample]:.4f}")
        print(f"image_agreement_db = {agreement:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
