import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INCLUDE = ".include ../spice/shirova_analog.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_deck(tmp_path, stand_in):
    """The unpowered deck on a stand-in for the analog cells: (figures, ngspice output, exit code)."""
    deck = (ROOT / "benches" / "unpowered.sp").read_text()
    assert deck.count(INCLUDE) == 1
    (tmp_path / "unpowered.sp").write_text(deck.replace(INCLUDE, f".include {CASES / stand_in}"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "unpowered.sp"], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return figures, output, result.returncode


def test_resistor_gives_one_microamp_per_volt(tmp_path):
    figures, output, _ = run_deck(tmp_path, "unpowered_leak_1meg.spice")
    assert figures["pin_0v7_ua"] == pytest.approx(0.7, rel=1e-4), output
    assert figures["pin_1v2_ua"] == pytest.approx(1.2, rel=1e-4)
    assert figures["pin_1v9_ua"] == pytest.approx(1.9, rel=1e-4)
    assert figures["unpowered_ua"] == pytest.approx(1.9, rel=1e-4)


def test_largest_at_the_low_end_is_found(tmp_path):
    figures, output, _ = run_deck(tmp_path, "unpowered_falling_sink.spice")
    assert figures["pin_0v7_ua"] == pytest.approx(2.3, rel=1e-4), output
    assert figures["pin_1v9_ua"] == pytest.approx(1.1, rel=1e-4)
    assert figures["unpowered_ua"] == pytest.approx(2.3, rel=1e-4)


def test_sourced_current_is_negative_and_counts_by_magnitude(tmp_path):
    figures, output, _ = run_deck(tmp_path, "unpowered_sourcing.spice")
    assert figures["pin_1v2_ua"] == pytest.approx(-2.4, rel=1e-4), output
    assert figures["pin_1v9_ua"] == pytest.approx(-3.8, rel=1e-4)
    assert figures["unpowered_ua"] == pytest.approx(3.8, rel=1e-4)


@pytest.mark.parametrize("stand_in", ["unpowered_port_missing.spice", "unpowered_no_solution.spice"])
def test_failed_circuit_prints_no_figure(tmp_path, stand_in):
    figures, output, code = run_deck(tmp_path, stand_in)
    assert "unpowered_ua" not in figures, output
    assert code != 0 or "rror" in output
