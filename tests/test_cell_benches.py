"""Known answers for the measurements of the driver, dump follower and park cell benches."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def post(script, case, data, folder):
    """(exit code, figures, standard error) of a post script on a copy of a case; case None copies nothing."""
    if case is not None:
        shutil.copy(CASES / case, folder / data)
    done = subprocess.run([sys.executable, str(BENCHES / script)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    return done.returncode, figures(done.stdout), done.stderr


def driver(case, folder):
    return post("driver_post.py", case, "driver_edge.dat", folder)


def dump(case, folder):
    return post("dump_post.py", case, "dump_level.dat", folder)


def park(case, folder):
    return post("park_post.py", case, "park_edges.dat", folder)


# driver: IN rises at 5.5 ns and falls at 25.5 ns; the outputs are straight lines between breakpoints

def test_driver_crossings_of_straight_edges(tmp_path):
    code, found, _ = driver("driver_edge_clean.dat", tmp_path)
    assert code == 0
    # ON 6.0 to 6.6 ns up, OFF 6.2 to 7.0 ns down: they meet at 45/7 ns
    assert found["crossing_rise_v"] == pytest.approx(1.8 * (45 / 7 - 6) / 0.6, abs=1e-4)
    assert found["delay_rise_ns"] == pytest.approx(45 / 7 - 5.5, abs=1e-4)
    # ON 26.3 to 26.8 ns down, OFF 26.0 to 27.0 ns up
    assert found["crossing_fall_v"] == pytest.approx(0.96, abs=1e-4)
    assert found["delay_fall_ns"] == pytest.approx(26.3 + 0.5 * 1.26 / 2.7 - 25.5, abs=1e-4)
    assert found["crossing_v"] == pytest.approx(0.96, abs=1e-4)
    assert found["crossing_pct"] == pytest.approx(100 * 0.96 / 1.8, abs=1e-3)


def test_driver_lowest_crossing_on_the_rising_edge(tmp_path):
    code, found, _ = driver("driver_edge_rise_low.dat", tmp_path)
    assert code == 0
    assert found["crossing_rise_v"] == pytest.approx(0.9 * 1.2 / 2.1, abs=1e-4)
    assert found["crossing_fall_v"] == pytest.approx(1.44, abs=1e-4)
    assert found["delay_fall_ns"] == pytest.approx(0.9, abs=1e-4)
    assert found["crossing_v"] == pytest.approx(0.9 * 1.2 / 2.1, abs=1e-4)


@pytest.mark.parametrize("case", ["driver_edge_swapped.dat", "driver_edge_no_crossing.dat",
                                  "driver_edge_garbled.dat", "driver_edge_short_row.dat", None])
def test_driver_refuses(case, tmp_path):
    code, found, error = driver(case, tmp_path)
    assert code != 0 and not found and "driver_post" in error


# dump follower: a sweep of four points from 1 to 255 uA

def test_dump_offset_worst_at_one_unit(tmp_path):
    code, found, _ = dump("dump_level_clean.dat", tmp_path)
    assert code == 0
    assert found["dump_offset_mv"] == pytest.approx(150, abs=1e-3)
    assert found["dump_offset_code254_mv"] == pytest.approx(150, abs=1e-3)
    assert found["dump_offset_code0_mv"] == pytest.approx(-10, abs=1e-3)
    assert found["sum_level_v"] == pytest.approx(0.43, abs=1e-4)


def test_dump_offset_worst_below_at_full_dump(tmp_path):
    code, found, _ = dump("dump_level_low_at_full.dat", tmp_path)
    assert code == 0
    assert found["dump_offset_mv"] == pytest.approx(180, abs=1e-3)
    assert found["dump_offset_code254_mv"] == pytest.approx(20, abs=1e-3)


@pytest.mark.parametrize("case", ["dump_level_short_sweep.dat", "dump_level_garbled.dat",
                                  "driver_edge_clean.dat", None])
def test_dump_refuses(case, tmp_path):
    code, found, error = dump(case, tmp_path)
    assert code != 0 and not found and "dump_post" in error


# park: ZERO rises at 20.5 ns and falls at 120.5 ns, CD at 0.9 V, a gate closed 0.3 V above it

def test_park_gaps_of_straight_edges(tmp_path):
    code, found, _ = park("park_edges_clean.dat", tmp_path)
    assert code == 0
    # NGATE 1.8 to 0 V over 21 to 22 ns passes 1.2 V at 21.333 ns; PULL 0 to 1.8 V over 23 to 24 ns at 23.667 ns
    assert found["entry_gap_ns"] == pytest.approx(7 / 3, abs=1e-4)
    # PULL 1.8 to 0 V over 121 to 121.6 ns passes 1.2 V at 121.2 ns; NGATE up over 122 to 123 ns at 122.667 ns
    assert found["exit_gap_ns"] == pytest.approx(122 + 2 / 3 - 121.2, abs=1e-4)
    assert found["bbm_gap_ns"] == pytest.approx(122 + 2 / 3 - 121.2, abs=1e-4)
    assert found["pin_sourced_ua"] == pytest.approx(2.0, abs=1e-4)


def test_park_worst_gap_on_entry(tmp_path):
    code, found, _ = park("park_edges_entry_low.dat", tmp_path)
    assert code == 0
    assert found["entry_gap_ns"] == pytest.approx(21.5 + 2 / 3 - (21 + 1 / 3), abs=1e-4)
    assert found["bbm_gap_ns"] == pytest.approx(21.5 + 2 / 3 - (21 + 1 / 3), abs=1e-4)


def test_park_overlap_is_negative(tmp_path):
    code, found, _ = park("park_edges_overlap.dat", tmp_path)
    assert code == 0
    # the pull-up closes at 20.833 ns, half a nanosecond before the pin's gate opens
    assert found["entry_gap_ns"] == pytest.approx(-0.5, abs=1e-4)
    assert found["bbm_gap_ns"] == pytest.approx(-0.5, abs=1e-4)


@pytest.mark.parametrize("case", ["park_edges_zero_reversed.dat", "park_edges_short_row.dat",
                                  "driver_edge_clean.dat", None])
def test_park_refuses(case, tmp_path):
    code, found, error = park(case, tmp_path)
    assert code != 0 and not found and "park_post" in error
