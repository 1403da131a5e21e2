import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# flow/run.py under a name that no other test module can take
spec = importlib.util.spec_from_file_location("shirova_flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def text(case):
    return (CASES / case).read_text()


# route log

@pytest.mark.parametrize("case, violations, antenna", [
    ("flow_route_clean.log", 0, 0),
    ("flow_route_dirty.log", 2, 2),
])
def test_route_log_takes_the_last_report(case, violations, antenna):
    figures = run.parse_route_log(text(case))
    assert figures == {"route_violations": violations, "antenna_violations": antenna}


@pytest.mark.parametrize("case", ["flow_route_no_antenna.log", "flow_route_no_router.log", "flow_route_garbled.log"])
def test_route_log_without_a_count_fails(case):
    with pytest.raises(run.FlowError):
        run.parse_route_log(text(case))


# corner slack

@pytest.mark.parametrize("case, setup, hold", [
    ("flow_slack_slow_worse.rpt", 496.3847, 0.15),
    ("flow_slack_fast_worse.rpt", 496.3847, 0.2224),
    ("flow_slack_negative.rpt", -1.25, -0.031),
])
def test_worst_slack_over_corners(case, setup, hold):
    figures = run.parse_corner_slack(text(case))
    assert figures["setup_slack_ns"] == pytest.approx(setup, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(hold, abs=1e-6)


@pytest.mark.parametrize("case", [
    "flow_slack_missing_fast.rpt",
    "flow_slack_garbled.rpt",
    "flow_slack_unconstrained.rpt",
    "flow_slack_twice.rpt",
])
def test_bad_slack_report_fails(case):
    with pytest.raises(run.FlowError):
        run.parse_corner_slack(text(case))


# power and supply current

def test_power_of_each_corner_in_watts():
    power = run.parse_power(text("flow_power_clean.rpt"))
    assert power.keys() == {"slow", "fast"}
    assert power["slow"] == pytest.approx((1.67e-6, 1.06e-10))
    assert power["fast"] == pytest.approx((2.50e-6, 1.07e-9))


@pytest.mark.parametrize("case", [
    "flow_power_missing_fast.rpt",
    "flow_power_garbled.rpt",
    "flow_power_garbled_leakage.rpt",
    "flow_power_none.rpt",
    "flow_power_twice.rpt",
])
def test_bad_power_report_fails(case):
    with pytest.raises(run.FlowError):
        run.parse_power(text(case))


def test_supply_of_each_corner():
    assert run.parse_supply(text("flow_supply_clean.rpt")) == {
        "slow": (1.6, -40.0, "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
        "fast": (1.95, -40.0, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
    }


@pytest.mark.parametrize("case", [
    "flow_supply_missing_fast.rpt",
    "flow_supply_garbled.rpt",
    "flow_supply_other_clock.rpt",
    "flow_supply_no_clock.rpt",
    "flow_supply_twice.rpt",
])
def test_bad_supply_report_fails(case):
    with pytest.raises(run.FlowError):
        run.parse_supply(text(case))


def test_currents_at_each_corner_supply():
    power = run.parse_power(text("flow_power_clean.rpt"))
    supply = run.parse_supply(text("flow_supply_clean.rpt"))
    assert run.supply_currents(power, supply) == {
        "supply_current_1mhz_slow_ua": pytest.approx(1.67 / 1.6, rel=1e-9),
        "leakage_current_slow_ua": pytest.approx(1.06e-4 / 1.6, rel=1e-9),
        "supply_current_1mhz_fast_ua": pytest.approx(2.50 / 1.95, rel=1e-9),
        "leakage_current_fast_ua": pytest.approx(1.07e-3 / 1.95, rel=1e-9),
    }


# command line on a finished run

def fake_run(work, route_case, slack_case, power_case="flow_power_clean.rpt",
             supply_case="flow_supply_clean.rpt"):
    logs = work / "logs" / run.RUN_FOLDER
    reports = work / "reports" / run.RUN_FOLDER
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route_case, logs / "5_2_route.log")
    shutil.copy(CASES / slack_case, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / power_case, reports / "6_finish.rpt")
    shutil.copy(CASES / supply_case, reports / "6_corner_supply.rpt")


def report(work):
    command = [sys.executable, str(ROOT / "flow" / "run.py"), "--report-only", "--work", str(work)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def test_report_prints_the_figures(tmp_path):
    fake_run(tmp_path, "flow_route_dirty.log", "flow_slack_negative.rpt")
    result = report(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 2",
        "antenna_violations = 2",
        "setup_slack_ns = -1.2500",
        "hold_slack_ns = -0.0310",
        "slow corner: 1.60 V, -40 C (sky130_fd_sc_hd__ss_n40C_1v60.lib)",
        "supply_current_1mhz_slow_ua = 1.044",
        "leakage_current_slow_ua = 6.625e-05",
        "fast corner: 1.95 V, -40 C (sky130_fd_sc_hd__ff_n40C_1v95.lib)",
        "supply_current_1mhz_fast_ua = 1.282",
        "leakage_current_fast_ua = 0.0005487",
    ]


def test_report_without_a_run_fails(tmp_path):
    result = report(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_report_with_a_bad_slack_file_fails(tmp_path):
    fake_run(tmp_path, "flow_route_clean.log", "flow_slack_missing_fast.rpt")
    result = report(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_report_with_a_bad_power_report_fails(tmp_path):
    fake_run(tmp_path, "flow_route_clean.log", "flow_slack_slow_worse.rpt", "flow_power_missing_fast.rpt")
    result = report(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_report_with_a_bad_supply_report_fails(tmp_path):
    fake_run(tmp_path, "flow_route_clean.log", "flow_slack_slow_worse.rpt", supply_case="flow_supply_other_clock.rpt")
    result = report(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_report_without_a_supply_report_fails(tmp_path):
    fake_run(tmp_path, "flow_route_clean.log", "flow_slack_slow_worse.rpt")
    (tmp_path / "reports" / run.RUN_FOLDER / "6_corner_supply.rpt").unlink()
    result = report(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
