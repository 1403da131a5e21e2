#!/usr/bin/env python3
"""Run the stock OpenROAD flow on the logic and print its routing, timing and power figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RUN_FOLDER = Path("sky130hd") / "shirova_logic" / "base"
CORNERS = ("slow", "fast")

ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.$", re.MULTILINE)
CORNER_SLACK = re.compile(r"^corner (\S+) (setup|hold)_slack (.*)$", re.MULTILINE)
POWER_SECTION = re.compile(r"^finish report_power\n(.*?)(?=^=+$|\Z)", re.MULTILINE | re.DOTALL)
POWER_CORNER = re.compile(r"^Corner: (\S+)$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)

# OpenSTA reports an unconstrained corner as a slack of about 1e30
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"no {what} in the route log")
    if not found[-1].isdigit():
        raise FlowError(f"{what} is not a count: {found[-1]!r}")
    return int(found[-1])


def parse_route_log(text):
    # The router and the antenna check each report more than once. The last
    # report is the one after the final repair.
    return {
        "route_violations": last_count(ROUTE_VIOLATIONS, text, "route violation count"),
        "antenna_violations": last_count(ANTENNA_PINS, text, "antenna pin violation count"),
    }


def parse_corner_slack(text, corners=CORNERS):
    slack = {}
    for corner, check, value in CORNER_SLACK.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{check} slack at {corner} is not a number: {value!r}") from None
        if not math.isfinite(number) or abs(number) >= UNCONSTRAINED_NS:
            raise FlowError(f"{check} slack at {corner} is {value}, so nothing was timed there")
        if (corner, check) in slack:
            raise FlowError(f"{check} slack at {corner} is reported twice")
        slack[corner, check] = number
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise FlowError(f"no {check} slack for the {corner} corner")
    return {
        "setup_slack_ns": min(slack[corner, "setup"] for corner in corners),
        "hold_slack_ns": min(slack[corner, "hold"] for corner in corners),
    }


def parse_power(text, corners=CORNERS):
    sections = POWER_SECTION.findall(text)
    if len(sections) != 1:
        raise FlowError(f"the finish report holds {len(sections)} power reports, expected one")
    parts = POWER_CORNER.split(sections[0])
    power = {}
    for corner, body in zip(parts[1::2], parts[2::2]):
        totals = POWER_TOTAL.findall(body)
        if len(totals) != 1:
            raise FlowError(f"the power report at {corner} has {len(totals)} total rows, expected one")
        try:
            watts = float(totals[0][3])
        except ValueError:
            raise FlowError(f"total power at {corner} is not a number: {totals[0][3]!r}") from None
        if not math.isfinite(watts) or watts <= 0:
            raise FlowError(f"total power at {corner} is {totals[0][3]}")
        if corner in power:
            raise FlowError(f"power at {corner} is reported twice")
        power[corner] = watts
    for corner in corners:
        if corner not in power:
            raise FlowError(f"no power for the {corner} corner")
    return {f"power_{corner}_uw": power[corner] * 1e6 for corner in corners}


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def collect_figures(work):
    figures = parse_route_log(read(work / "logs" / RUN_FOLDER / "5_2_route.log"))
    figures.update(parse_corner_slack(read(work / "reports" / RUN_FOLDER / "6_corner_slack.rpt")))
    figures.update(parse_power(read(work / "reports" / RUN_FOLDER / "6_finish.rpt")))
    return figures


def run_flow(work):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    # Yosys's abc hangs on a long TMPDIR.
    environment["TMPDIR"] = "/tmp"
    environment["SHIROVA_ROOT"] = str(ROOT)

    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=3600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FlowError(f"the flow could not run: {error}") from error
    if result.returncode != 0:
        tail = read(work / "flow.log").splitlines()[-30:]
        raise FlowError(f"the flow exited with {result.returncode}\n" + "\n".join(tail))


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None, help="flow folder (emptied first)")
    parser.add_argument("--report-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    args = parser.parse_args(argv)
    work = (args.work or default_work()).resolve()

    try:
        if not args.report_only:
            run_flow(work)
        figures = collect_figures(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    for corner in CORNERS:
        print(f"power_{corner}_uw = {figures[f'power_{corner}_uw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
