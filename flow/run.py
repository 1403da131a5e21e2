#!/usr/bin/env python3
"""Run the stock OpenROAD flow on the logic and print its routing, timing and supply current figures."""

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
SUPPLY_CLOCK = re.compile(r"^clock clk period_ns (.*)$", re.MULTILINE)
SUPPLY_CORNER = re.compile(r"^corner (\S+) supply_v (\S+) temperature_c (\S+) liberty (\S+)$", re.MULTILINE)

# The datasheet gives the supply current with CLK at 1 MHz.
CLOCK_PERIOD_NS = 1000.0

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


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def parse_power(text, corners=CORNERS):
    """{corner: (total, leakage)} in watts from the finish report's power section."""
    sections = POWER_SECTION.findall(text)
    if len(sections) != 1:
        raise FlowError(f"the finish report holds {len(sections)} power reports, expected one")
    parts = POWER_CORNER.split(sections[0])
    power = {}
    for corner, body in zip(parts[1::2], parts[2::2]):
        totals = POWER_TOTAL.findall(body)
        if len(totals) != 1:
            raise FlowError(f"the power report at {corner} has {len(totals)} total rows, expected one")
        total = number(totals[0][3], f"total power at {corner}")
        leakage = number(totals[0][2], f"leakage power at {corner}")
        if total <= 0 or leakage <= 0:
            raise FlowError(f"the power report at {corner} gives no power: {totals[0]}")
        if corner in power:
            raise FlowError(f"power at {corner} is reported twice")
        power[corner] = (total, leakage)
    for corner in corners:
        if corner not in power:
            raise FlowError(f"no power for the {corner} corner")
    return power


def parse_supply(text, corners=CORNERS):
    """{corner: (volts, celsius, Liberty file)} of the corners behind the power report."""
    periods = SUPPLY_CLOCK.findall(text)
    if len(periods) != 1:
        raise FlowError(f"the supply report gives {len(periods)} clock periods, expected one")
    period = number(periods[0], "the clock period")
    if abs(period - CLOCK_PERIOD_NS) > 1e-6:
        raise FlowError(f"the power report's clock period is {period} ns, not {CLOCK_PERIOD_NS} ns")
    supply = {}
    for corner, volts, celsius, liberty in SUPPLY_CORNER.findall(text):
        volts = number(volts, f"the supply at {corner}")
        celsius = number(celsius, f"the temperature at {corner}")
        if volts <= 0:
            raise FlowError(f"the supply at {corner} is {volts} V")
        if corner in supply:
            raise FlowError(f"the supply at {corner} is reported twice")
        supply[corner] = (volts, celsius, liberty)
    for corner in corners:
        if corner not in supply:
            raise FlowError(f"no supply for the {corner} corner")
    return supply


def supply_currents(power, supply, corners=CORNERS):
    """Current at each corner's Liberty supply in uA, with CLK at 1 MHz and with CLK stopped."""
    figures = {}
    for corner in corners:
        total, leakage = power[corner]
        volts = supply[corner][0]
        figures[f"supply_current_1mhz_{corner}_ua"] = total / volts * 1e6
        figures[f"leakage_current_{corner}_ua"] = leakage / volts * 1e6
    return figures


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def collect_figures(work):
    figures = parse_route_log(read(work / "logs" / RUN_FOLDER / "5_2_route.log"))
    figures.update(parse_corner_slack(read(work / "reports" / RUN_FOLDER / "6_corner_slack.rpt")))
    power = parse_power(read(work / "reports" / RUN_FOLDER / "6_finish.rpt"))
    supply = parse_supply(read(work / "reports" / RUN_FOLDER / "6_corner_supply.rpt"))
    figures.update(supply_currents(power, supply))
    return figures, supply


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
        figures, supply = collect_figures(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")

    # The power report's total is with CLK at 1 MHz and the flow's default
    # switching activity, and its leakage is what is left with CLK stopped.
    for corner in CORNERS:
        volts, celsius, liberty = supply[corner]
        print(f"{corner} corner: {volts:.2f} V, {celsius:g} C ({liberty})")
        print(f"supply_current_1mhz_{corner}_ua = {figures[f'supply_current_1mhz_{corner}_ua']:.4g}")
        print(f"leakage_current_{corner}_ua = {figures[f'leakage_current_{corner}_ua']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
