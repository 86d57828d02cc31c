#!/usr/bin/env python3
"""Routed flow of the test-mode controller."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow_report  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "config.mk")
STAGE_DIR = os.path.join("sky130hd", "tmctl", "base")


def fail(message):
    print(f"flow: error: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="flow folder (default $SIGNOFF_DIR/orfs or build/flow)")
    args = parser.parse_args()

    # Check the tools
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")

    # Start from an empty folder under build/
    if args.work:
        work = os.path.abspath(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "orfs")
    else:
        work = os.path.join(ROOT, "build", "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    log_path = os.path.join(work, "flow.log")
    print(f"flow: running OpenROAD-flow-scripts in {work}", flush=True)

    # Run every stage to the final report
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    start = time.time()
    with open(log_path, "w") as log:
        status = subprocess.call(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    wall = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: make exited {status} after {wall:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)
    if status != 0:
        with open(log_path) as log:
            sys.stderr.write("".join(log.readlines()[-30:]))
        fail(f"the flow failed, see {log_path}")

    # Read the routed design's reports
    reports = os.path.join(work, "reports", STAGE_DIR)
    logs = os.path.join(work, "logs", STAGE_DIR)
    try:
        slacks = flow_report.corner_slacks(read(os.path.join(reports, "6_corner_checks.rpt")))
        violations = flow_report.routing_violations(
            read(os.path.join(reports, "5_route_drc.rpt")),
            read(os.path.join(logs, "5_2_route.log")))
    except flow_report.ReportError as error:
        fail(str(error))
    for check, values in slacks.items():
        listed = ", ".join(f"{corner} {slack:.4f} ns" for corner, slack in values.items())
        print(f"flow: {check} slack by corner: {listed}")

    print(f"setup_slack_ns = {min(slacks['setup'].values()):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold'].values()):.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
