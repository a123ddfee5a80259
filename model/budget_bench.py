#!/usr/bin/env python3
"""Per-channel gain, offset, delay and time constant"""

import os
import re
import subprocess
import sys

import budget

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# input phases of the session, differential volts at the source
DC_LEVEL = 0.4
RAMP_START = 172e-9
RAMP_SLOPE = 0.01e9
STEP = 0.01

INPUT_FREQUENCY = 115 / 256 * 100e6

# sampling instants: sample n by channel n % 2 on the clock falling at FIRST + n * PERIOD
FIRST = 40.025e-9
PERIOD = 10e-9
READ_DELAY = 10.2e-9

DC_POSITIVE = (8, 9)
DC_NEGATIVE = (12, 13)
RAMP = ((16, 18), (17, 19))
STEP_TIMES = (262e-9, 292e-9)


class MeasureError(Exception):
    pass


def deck(header, netlist):
    # one session: warm-up, dc levels, a ramp, then a held track phase per channel
    read = lambda n: FIRST + n * PERIOD + READ_DELAY  # noqa: E731
    lines = [
        "* BENTIS budget session",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/bentis_channel.spice",
        f".include {ROOT}/spice/bentis_core.spice",
        f".include {ROOT}/spice/bentis_top.spice",
        f".include {ROOT}/spice/bentis_wires.spice",
        f".include {ROOT}/benches/sar_load.spice",
        "vdd vdd 0 {vdd}",
        "iref vdd ibias 20u",
        "vclka clkb 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n 25)",
        "vclkb clkc clkb pulse(0 {vdd} 255n 50p 50p 19.95n 1u 1)",
        "vclkc clksrc clkc pulse(0 {vdd} 285n 50p 50p 19.95n 1u 1)",
        "rclk clksrc clk 50",
        "ven en 0 pwl(0 0 15n 0 15.05n {vdd})",
        "vrst rst_n 0 pwl(0 0 25n 0 25.05n {vdd})",
    ]
    ramp_end = RAMP_START + 2 * DC_LEVEL / RAMP_SLOPE
    points = [(0, 0), (92e-9, 0), (92.05e-9, DC_LEVEL), (132e-9, DC_LEVEL), (132.05e-9, -DC_LEVEL),
              (RAMP_START, -DC_LEVEL), (ramp_end, DC_LEVEL), (253e-9, DC_LEVEL), (253.05e-9, 0),
              (STEP_TIMES[0], 0), (STEP_TIMES[0] + 20e-12, STEP), (STEP_TIMES[1], STEP),
              (STEP_TIMES[1] + 20e-12, 0)]
    for side, sign in (("p", 1), ("n", -1)):
        pwl = " ".join(f"{time:.6g} {0.45 + sign * value / 2:.6g}" for time, value in points)
        lines.append(f"vin{side} in{side}_emf 0 pwl({pwl})")
        lines.append(f"rin{side} in{side}_emf in{side} 25")
    lines += [
        "xtop vdd 0 clk en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top",
        # SAR loads as in operation, stopped after the ramp so that no load
        # switching disturbs the held track phases
        "vacq0 acquire0 0 pulse(0 3.3 41n 50p 50p 9.25n 20n 10)",
        "vacq1 acquire1 0 pulse(0 3.3 51n 50p 50p 9.25n 20n 10)",
        "vres0 reset0 0 pulse(0 3.3 51.3n 50p 50p 9.15n 20n 10)",
        "vres1 reset1 0 pulse(0 3.3 41.3n 50p 50p 9.15n 20n 11)",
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
        "tran 0.1n 304n",
        "let sar_0 = v(xsar0p.sar) - v(xsar0n.sar)",
        "let sar_1 = v(xsar1p.sar) - v(xsar1n.sar)",
        "let hold_0 = v(xtop.hold0p) - v(xtop.hold0n)",
        "let hold_1 = v(xtop.hold1p) - v(xtop.hold1n)",
    ]
    for channel in (0, 1):
        lines.append(f"meas tran dc_pos_ch{channel} find sar_{channel} at={read(DC_POSITIVE[channel]):.6e}")
        lines.append(f"meas tran dc_neg_ch{channel} find sar_{channel} at={read(DC_NEGATIVE[channel]):.6e}")
        for label, sample in zip("ab", RAMP[channel]):
            lines.append(f"meas tran ramp_{label}_ch{channel} find sar_{channel} at={read(sample):.6e}")
        step = STEP_TIMES[channel]
        lines.append(f"meas tran step_before_ch{channel} find hold_{channel} at={step - 0.1e-9:.6e}")
        lines.append(f"meas tran step_after_ch{channel} find hold_{channel} at={step + 10e-9:.6e}")
        lines.append(f"let step_level_ch{channel} = step_before_ch{channel}"
                     f" + 0.6321*(step_after_ch{channel} - step_before_ch{channel})")
        lines.append(f"meas tran step_cross_ch{channel} when hold_{channel}=$&step_level_ch{channel}"
                     f" cross=1 from={step:.6e}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def parse(log):
    # every measure named by run and channel, each exactly once
    values = {}
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or ("failed" in lowered and "meas" in lowered):
            raise MeasureError(f"ngspice: {line.strip()}")
        match = MEASURE.match(line.strip())
        if match:
            name = match.group(1)
            if name in values:
                raise MeasureError(f"measure {name} printed twice")
            values[name] = float(match.group(2))
    names = []
    for channel in (0, 1):
        names += [f"{kind}_ch{channel}" for kind in ("dc_pos", "dc_neg", "ramp_a", "ramp_b",
                                                      "step_before", "step_after", "step_cross")]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("missing measures: " + ", ".join(missing))
    return values


def channel_figures(values):
    # gain and offset from the dc levels, time constant from the step, delay from the ramp
    figures = {}
    for channel in (0, 1):
        positive = values[f"dc_pos_ch{channel}"]
        negative = values[f"dc_neg_ch{channel}"]
        gain = (positive - negative) / (2 * DC_LEVEL)
        if gain <= 0.5:
            raise MeasureError(f"channel {channel} gain {gain:.3f} is not a working channel")
        offset = (positive + negative) / 2
        tau = values[f"step_cross_ch{channel}"] - (STEP_TIMES[channel] + 10e-12)
        if not 0 < tau < 5e-9:
            raise MeasureError(f"channel {channel} time constant {tau} is out of range")
        apparent = []
        for label, sample in zip("ab", RAMP[channel]):
            reading = values[f"ramp_{label}_ch{channel}"]
            level = (reading - offset) / gain
            instant = RAMP_START + (level + DC_LEVEL) / RAMP_SLOPE
            apparent.append(instant - (FIRST + sample * PERIOD))
        ramp_delay = sum(apparent) / len(apparent)
        figures[channel] = {"gain": gain, "offset": offset, "tau": tau, "delay": ramp_delay + tau}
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
    print(f"budget: simulating {path}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "budget_session.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        print(f"budget: ngspice exited with {run.returncode}", file=sys.stderr)
        return 1
    try:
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
    print(f"offset_diff_mv = {(figures[0]['offset'] - figures[1]['offset']) * 1e3:.4f}")
    channels, spurs = spur_figures(figures, os.environ)
    budget.write_record(os.path.join(folder, "channels.csv"), channels)
    print(f"image_model_dbc = {spurs['image_model_dbc']:.4f}")
    print(f"snr_db = {spurs['snr_db']:.4f}")
    for flag in ("snr_ok", "snr_stretch_ok"):
        if flag in spurs:
            print(f"{flag} = {spurs[flag]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
