#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# encoder_flow.py
# OpenROAD flow of the encoder and its routed figures
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

from eda import ROOT, ToolError, main, require, run

BUILD   = ROOT / "build" / "flow"
CONFIG  = ROOT / "flow" / "config.mk"
REPORT  = ROOT / "flow" / "report.tcl"
CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

# flow settings that the report needs
FLOW_VARIABLES = ("RESULTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES")

# OpenSTA gives 1e30 where no path is constrained.
LARGEST_SLACK_NS = 100.0


def slack_report(text):
    """{check: {corner: ns}} and the marker count from report.tcl's output."""
    slacks = {check: {} for check in CHECKS}
    for check, corner, value in re.findall(r"(?m)^slack (\S+) (\S+) (.*)$", text):
        if check not in slacks or corner not in CORNERS:
            raise ToolError(f"unknown slack line: slack {check} {corner}")
        if corner in slacks[check]:
            raise ToolError(f"{check} slack at {corner} is printed twice")
        try:
            ns = float(value)
        except ValueError:
            raise ToolError(f"{check} slack at {corner} = '{value}' is not a number") from None
        if not math.isfinite(ns) or abs(ns) >= LARGEST_SLACK_NS:
            raise ToolError(f"{check} slack at {corner} = {value}: no constrained path")
        slacks[check][corner] = ns
    for check in CHECKS:
        missing = [corner for corner in CORNERS if corner not in slacks[check]]
        if missing:
            raise ToolError(f"no {check} slack at " + ", ".join(missing))

    markers = re.findall(r"(?m)^markers (.*)$", text)
    if len(markers) != 1 or not re.fullmatch(r"\d+", markers[0].strip()):
        raise ToolError(f"expected one marker count, found {markers}")
    return slacks, int(markers[0])


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise ToolError("the route log has no violation count (DRT-0199)")
    return int(found[-1])


def figures(report, route_log):
    slacks, markers = slack_report(report)
    result = {f"{check}_slack_ns": min(slacks[check].values()) for check in CHECKS}
    result["route_violations"] = max(markers, route_violations(route_log))
    result |= {f"{check}_slack_{corner}_ns": slacks[check][corner] for check in CHECKS for corner in CORNERS}
    return result


def flow_variables(make):
    text = run([*make, *(f"print-{name}" for name in FLOW_VARIABLES)], BUILD / "variables.log")
    return dict(re.findall(r"(?m)^(\w+): (.*)$", text))


def measure():
    require(tools=["make", "yosys", "openroad", "klayout"], variables=["FLOW_HOME", "PDK_ROOT"])
    flow_makefile = os.path.join(os.environ["FLOW_HOME"], "Makefile")
    if not os.path.isfile(flow_makefile):
        raise ToolError(f"missing file {flow_makefile}")
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    make = ["make", "-f", flow_makefile, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={BUILD}", "NUM_CORES=2"]
    variables = flow_variables(make)
    missing = [name for name in FLOW_VARIABLES if name not in variables]
    if missing:
        raise ToolError("the flow does not give " + ", ".join(missing))

    start = time.monotonic()
    run([*make, "finish"], BUILD / "flow.log")
    print(f"encoder_flow.py: flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

    report = run(["openroad", "-no_init", "-exit", REPORT], BUILD / "report.log", env=os.environ | variables)
    route_log = (Path(variables["LOG_DIR"]) / "5_2_route.log").read_text()
    return figures(report, route_log)


if __name__ == "__main__":
    sys.exit(main("encoder_flow.py", measure))
