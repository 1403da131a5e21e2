import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import run_logic  # noqa: E402


def run(rtl, work):
    command = [sys.executable, str(ROOT / "tb" / "run_logic.py"), "--rtl", str(rtl), "--work", str(work)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    figures = run_logic.parse_figures(result.stdout) if result.returncode == 0 else None
    return result, figures


# parser

def test_parse_known_figures():
    figures = run_logic.parse_figures((CASES / "logic_bench_output.log").read_text())
    assert figures == {"failures": 3, "checked_codes": 255, "reset_unknowns": 2}


@pytest.mark.parametrize("case", ["logic_bench_missing.log", "logic_bench_garbled.log", "logic_bench_twice.log"])
def test_parse_rejects_bad_output(case):
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_figures((CASES / case).read_text())


# bench on the real register

def test_clean_rtl_passes(tmp_path):
    result, figures = run(ROOT / "rtl" / "shirova_logic.sv", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "checked_codes": 256, "reset_unknowns": 0}
    assert "mismatch" not in result.stdout


# bench on broken copies of the register, each one edit away from the real one

REGISTER = """    always @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            segments <= CODE_ZERO;
        else if (sleep || wake_count != SETTLED)
            segments <= CODE_ZERO;
        else
            segments <= decoded;
    end
"""
SEGMENTS_CLOCK = "always @(posedge clk or negedge clear_n) begin\n        if (!clear_n)\n            segments"
COUNT_CLOCK = "always @(posedge clk or negedge clear_n) begin\n        if (!clear_n)\n            wake_count"

BROKEN = {
    "thermometer_off_by_one": ("code[7:4] > k;", "code[7:4] >= k;"),
    "binary_swapped": ("decoded[18:15] = code[3:0];", "decoded[18:15] = {code[0], code[1], code[2], code[3]};"),
    "zero_inverted": ("decoded[19] = code == 8'd0;", "decoded[19] = code != 8'd0;"),
    "transparent": (REGISTER, "    always @* segments = clear_n & !sleep & wake_count == SETTLED ? decoded : CODE_ZERO;\n"),
    "sync_reset": (SEGMENTS_CLOCK, SEGMENTS_CLOCK.replace(" or negedge clear_n", "")),
    "falling_edge": (SEGMENTS_CLOCK, SEGMENTS_CLOCK.replace("posedge clk", "negedge clk")),
    "reset_keeps_zero": ("if (!clear_n)\n            segments <= CODE_ZERO;",
                         "if (!clear_n)\n            segments[18:0] <= '0;"),
    "sleep_inverted": ("assign lines = {sleep, segments};", "assign lines = {~sleep, segments};"),
    "sleep_line_low": ("assign lines = {sleep, segments};", "assign lines = {1'b0, segments};"),
    "sync_power_down": ("always @(posedge clk or negedge en)", "always @(posedge clk)"),
    "sleep_on_falling_edge": ("always @(posedge clk or negedge en)", "always @(negedge clk or negedge en)"),
    "power_down_keeps_code": ("assign clear_n = rst_n & en;", "assign clear_n = rst_n;"),
    "wake_loads_at_once": ("        else if (sleep || wake_count != SETTLED)\n            segments <= CODE_ZERO;\n", ""),
    "loads_one_edge_early": ("SETTLED = 3'd7;", "SETTLED = 3'd6;"),
    "count_kept_through_reset": (COUNT_CLOCK, COUNT_CLOCK.replace("clear_n", "en")),
    "count_sync_clear": (COUNT_CLOCK, COUNT_CLOCK.replace(" or negedge clear_n", "")),
    "count_while_asleep": ("else if (!sleep && wake_count != SETTLED)", "else if (wake_count != SETTLED)"),
    "wake_at_once": ("        else\n            sleep <= 1'b0;\n", ""),
    "reset_sets_sleep": ("always @(posedge clk or negedge en) begin\n        if (!en)",
                         "always @(posedge clk or negedge en or negedge rst_n) begin\n        if (!en || !rst_n)"),
}

# A start from time 0 when the register's own start-up block loses part of
# its work. Unknown lines show at the checks before the first edge. An unknown
# count shows no unknown line, because Icarus takes an unknown condition as
# false and loads the code early, so it must show as a mismatch.
START = {
    "no_start_block": ("    initial #0 begin\n", "    initial if (1'b0) begin\n"),
    "no_start_power_down": ("if (rst_n === 1'b0 || en === 1'b0) begin", "if (rst_n === 1'b0) begin"),
    "no_start_sleep": ("        if (en === 1'b0) sleep = 1'b1;\n", ""),
    "no_start_count": ("            wake_count = 3'd0;\n", ""),
}
START_UNKNOWNS = {"no_start_block": 124, "no_start_power_down": 40, "no_start_sleep": 4, "no_start_count": 0}


def broken_copy(tmp_path, name, edits=BROKEN):
    old, new = edits[name]
    source = (ROOT / "rtl" / "shirova_logic.sv").read_text()
    assert source.count(old) == 1, f"the edit for {name} no longer fits the RTL"
    path = tmp_path / f"{name}.sv"
    path.write_text(source.replace(old, new))
    return path


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_rtl_fails(tmp_path, name):
    result, figures = run(broken_copy(tmp_path, name), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0
    assert figures["checked_codes"] == 256


@pytest.mark.parametrize("name", sorted(START))
def test_start_from_time_zero_needs_known_lines(tmp_path, name):
    result, figures = run(broken_copy(tmp_path, name, START), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["reset_unknowns"] == START_UNKNOWNS[name]
    assert figures["failures"] > 0


@pytest.mark.parametrize("rtl", [CASES / "logic_syntax_error.sv", CASES / "logic_absent.sv"])
def test_bench_that_cannot_run_exits_nonzero(tmp_path, rtl):
    result, _ = run(rtl, tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
