#!/usr/bin/env python3
"""BENTIS sequencer flow bench"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "bentis_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
TOOLS = ["make", "yosys", "openroad", "klayout"]


class FlowError(Exception):
    pass


def read_json(path):
    if not os.path.isfile(path):
        raise FlowError("missing report %s" % path)
    with open(path) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as error:
            raise FlowError("%s is not JSON: %s" % (path, error))


def metric(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError("%s has no number for %s" % (source, key))
    return value


def worst_slack(report_path, final_report_path):
    """Worst setup or hold slack in ns over every corner of the final timing."""
    metrics = read_json(report_path)
    setup = metric(metrics, "finish__timing__setup__ws", report_path)
    hold = metric(metrics, "finish__timing__hold__ws", report_path)

    # both corners must have been timed
    if not os.path.isfile(final_report_path):
        raise FlowError("missing report %s" % final_report_path)
    with open(final_report_path) as handle:
        text = handle.read()
    for corner in CORNERS:
        if not re.search(r"^Corner: %s$" % corner, text, re.MULTILINE):
            raise FlowError("%s times no path at the %s corner" % (final_report_path, corner))
    return min(setup, hold)


def route_violations(route_path):
    """Detailed-routing DRC errors plus nets that break the antenna rule."""
    metrics = read_json(route_path)
    errors = metric(metrics, "detailedroute__route__drc_errors", route_path)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", route_path)
    return int(errors) + int(antenna)


def drc_violations(database_path):
    """Markers in KLayout's report database."""
    if not os.path.isfile(database_path):
        raise FlowError("missing report %s" % database_path)
    try:
        tree = ElementTree.parse(database_path)
    except ElementTree.ParseError as error:
        raise FlowError("%s is not a report database: %s" % (database_path, error))
    root = tree.getroot()
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowError("%s has no categories or items" % database_path)
    if len(root.find("categories")) == 0:
        raise FlowError("%s checked no rule" % database_path)
    return len(root.find("items").findall("item"))


def single_thread_deck(flow_home, work):
    """Copy the platform's DRC deck with its thread count set to one."""
    deck = os.path.join(flow_home, "platforms", PLATFORM, "drc", PLATFORM + ".lydrc")
    with open(deck) as handle:
        text = handle.read()
    text, count = re.subn(r"^threads\(\d+\)$", "threads(1)", text, flags=re.MULTILINE)
    if count != 1:
        raise FlowError("%s sets its thread count %d times, expected once" % (deck, count))
    copy = os.path.join(work, PLATFORM + "_single_thread.lydrc")
    with open(copy, "w") as handle:
        handle.write(text)
    return copy


def run_flow(root, work, flow_home):
    log_path = os.path.join(work, "flow.log")
    deck = single_thread_deck(flow_home, work)
    command = [
        "make", "-C", flow_home,
        "DESIGN_CONFIG=" + os.path.join(root, "flow", "config.mk"),
        "WORK_HOME=" + work,
        "NUM_CORES=1",
        "KLAYOUT_DRC_FILE=" + deck,
        "finish", "drc",
    ]
    with open(log_path, "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        with open(log_path) as log:
            tail = log.read().splitlines()[-20:]
        raise FlowError("the flow exited with %d, last lines of %s:\n%s"
                        % (done.returncode, log_path, "\n".join(tail)))


def main(root=ROOT):
    start = time.time()
    work = os.path.join(root, "build", "flow")
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not os.path.isdir(flow_home):
            raise FlowError("FLOW_HOME does not name the flow's folder")
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise FlowError("%s is not on the path" % tool)

        # build from source in an empty folder
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        print("flow: running the stock flow into %s" % os.path.relpath(work, root), flush=True)
        run_flow(root, work, flow_home)

        # read the reports
        logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
        reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
        slack = worst_slack(os.path.join(logs, "6_report.json"), os.path.join(reports, "6_finish.rpt"))
        routing = route_violations(os.path.join(logs, "5_2_route.json"))
        drc = drc_violations(os.path.join(reports, "6_drc.lyrdb"))
    except (FlowError, OSError) as error:
        print("flow: error: %s" % error, file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("flow: %d routing and %d DRC violations" % (routing, drc))
    print("flow: took %.0f s wall and %.0f s CPU" % (time.time() - start, usage.ru_utime + usage.ru_stime))
    print("worst_slack_ns = %.3f" % slack)
    print("violations = %d" % (routing + drc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
