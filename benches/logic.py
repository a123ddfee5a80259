#!/usr/bin/env python3
"""BENTIS sequencer logic bench"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = ["rtl/bentis_seq.sv", "rtl/tb/bentis_clkgen_model.sv"]
BENCHES = {
    "bentis_seq_tb": DESIGN + ["rtl/tb/bentis_sar_model.sv", "rtl/tb/bentis_seq_tb.sv"],
    "bentis_seq_reset_tb": DESIGN + ["rtl/tb/bentis_seq_reset_tb.sv"],
}
TOOLS = ["iverilog", "vvp"]
SHOWN = 10


class BenchError(Exception):
    pass


def parse_log(text):
    """Return (checks, failures) from a testbench log."""
    found = {}
    for name in ("checks", "failures"):
        values = re.findall(r"^%s = (\S*)\s*$" % name, text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError("%d '%s' lines in the log, expected exactly one" % (len(values), name))
        if not values[0].isdigit():
            raise BenchError("'%s = %s' is not a count" % (name, values[0]))
        found[name] = int(values[0])
    if "time-out" in text:
        raise BenchError("the testbench timed out")
    if found["checks"] == 0:
        raise BenchError("the testbench ran no checks")
    return found["checks"], found["failures"]


def parse_file(path):
    if not os.path.isfile(path):
        raise BenchError("no log at %s" % path)
    with open(path) as handle:
        return parse_log(handle.read())


def run_bench(root, name, sources, folder):
    image = os.path.join(folder, name + ".vvp")
    log = os.path.join(folder, name + ".log")

    # compile
    command = ["iverilog", "-g2012", "-Wall", "-s", name, "-o", image]
    command += sources
    compiled = subprocess.run(command, capture_output=True, text=True, cwd=root)
    if compiled.returncode != 0:
        raise BenchError("%s does not compile:\n%s" % (name, compiled.stderr.strip()))

    # simulate
    simulated = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(log, "w") as handle:
        handle.write(simulated.stdout)
        handle.write(simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError("vvp exited with %d on %s" % (simulated.returncode, name))
    shown = [line for line in simulated.stdout.splitlines() if line.startswith("logic: FAIL")]
    for line in shown[:SHOWN]:
        print(line)
    if len(shown) > SHOWN:
        print("logic: more failures in %s" % log)
    return parse_file(log)


def main(root=ROOT):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    total = 0
    try:
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise BenchError("%s is not on the path" % tool)
        for name, sources in BENCHES.items():
            print("logic: running %s" % name, flush=True)
            checks, failures = run_bench(root, name, sources, folder)
            print("logic: %s ran %d checks, %d failed" % (name, checks, failures), flush=True)
            total += failures
    except (BenchError, OSError) as error:
        print("logic: error: %s" % error, file=sys.stderr)
        return 1
    print("failures = %d" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main())
