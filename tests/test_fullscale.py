"""Known answers for the full-scale sweep's change, resolution and output resistance."""

import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

from fullscale_post import sweep_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

VOLTAGE = numpy.round(numpy.arange(0.7, 1.6 + 1e-9, 0.01), 10)
FULL_SCALE = 255e-6


def leak(conductance):
    return FULL_SCALE + conductance * (VOLTAGE - 0.7)


def test_a_gigaohm_leak_gives_its_change_and_resistance():
    tight = leak(1e-9)
    found = sweep_figures(VOLTAGE, tight + 1e-14, tight, 1.8)
    assert found["fs_change_lsb"] == pytest.approx(0.0009, rel=1e-6)
    assert found["rout_mohm"] == pytest.approx(1000, rel=1e-6)
    assert found["fs_resolution_lsb"] == pytest.approx(2e-8, rel=1e-6)
    assert found["fs_change_below_resolution"] == 0
    assert found["rout_is_lower_bound"] == 0


def test_a_falling_current_gives_the_same_positive_figures():
    tight = leak(-1e-9)
    found = sweep_figures(VOLTAGE, tight, tight, 1.8)
    assert found["fs_change_lsb"] == pytest.approx(0.0009, rel=1e-6)
    assert found["rout_mohm"] == pytest.approx(1000, rel=1e-6)


@pytest.mark.parametrize("low_end", ["start", "end"])
def test_change_spans_a_peak_inside_the_window(low_end):
    bump = 2e-9 * numpy.exp(-((VOLTAGE - 1.1) / 0.1) ** 2)
    slope = 0.5e-9 * (VOLTAGE - 0.7) if low_end == "start" else 0.5e-9 * (1.6 - VOLTAGE)
    tight = FULL_SCALE + bump + slope
    found = sweep_figures(VOLTAGE, tight, tight, 1.8)
    assert found["fs_change_lsb"] == pytest.approx((tight.max() - tight.min()) / 1e-6, rel=1e-9)
    assert found["fs_change_lsb"] > 0.002
    assert found["rout_mohm"] == pytest.approx(0.9 / 0.45e-9 / 1e6, rel=1e-3)


def test_a_change_below_the_resolution_is_printed_at_it_and_flagged():
    tight = leak(1e-17)
    base = tight + 5e-14 * numpy.sin(numpy.arange(VOLTAGE.size))
    found = sweep_figures(VOLTAGE, base, tight, 1.8)
    resolution = 2 * numpy.abs(base - tight).max() / 1e-6
    assert found["fs_resolution_lsb"] == pytest.approx(resolution, rel=1e-9)
    assert found["fs_change_lsb"] == pytest.approx(resolution, rel=1e-9)
    assert found["fs_change_below_resolution"] == 1
    assert found["rout_mohm"] == pytest.approx(0.9 / (resolution * 1e-6) / 1e6, rel=1e-9)
    assert found["rout_is_lower_bound"] == 1


def test_identical_sweeps_keep_a_floor_of_rounding():
    tight = numpy.full(VOLTAGE.size, FULL_SCALE)
    found = sweep_figures(VOLTAGE, tight, tight, 1.8)
    assert found["fs_resolution_lsb"] > 0
    assert found["fs_change_below_resolution"] == 1


@pytest.mark.parametrize("voltage, supply", [
    (VOLTAGE, 1.9),                 # stops short of VDD - 0.2 V
    (VOLTAGE + 0.1, 1.9),           # starts above 0.7 V
    (VOLTAGE[::-1], 1.8),           # falls
])
def test_a_sweep_off_the_window_is_refused(voltage, supply):
    tight = leak(1e-9)
    with pytest.raises(MeasureError):
        sweep_figures(voltage, tight, tight, supply)


def test_unequal_or_empty_sweeps_are_refused():
    tight = leak(1e-9)
    with pytest.raises(MeasureError):
        sweep_figures(VOLTAGE, tight[:-1], tight, 1.8)
    with pytest.raises(MeasureError):
        sweep_figures(VOLTAGE[:2], tight[:2], tight[:2], 1.8)
    with pytest.raises(MeasureError):
        sweep_figures(VOLTAGE, tight * 1e-3, tight * 1e-3, 1.8)


def run_post(folder, supply="1.8"):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    return subprocess.run([sys.executable, str(BENCHES / "fullscale_post.py")], cwd=folder,
                          capture_output=True, text=True, env=environment)


def write_sweeps(folder, base, tight, voltage=VOLTAGE):
    numpy.savetxt(folder / "fullscale.dat", numpy.column_stack([voltage, base]), fmt="%.16e")
    numpy.savetxt(folder / "fullscale_tight.dat", numpy.column_stack([VOLTAGE, tight]), fmt="%.16e")


def test_post_prints_the_leak_figures(tmp_path):
    tight = leak(1e-9)
    write_sweeps(tmp_path, tight, tight)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    assert found["fs_change_lsb"] == pytest.approx(0.0009, rel=1e-5)
    assert found["rout_mohm"] == pytest.approx(1000, rel=1e-5)


def test_post_fails_on_missing_garbled_or_mismatched_sweeps(tmp_path):
    assert run_post(tmp_path).returncode != 0

    tight = leak(1e-9)
    write_sweeps(tmp_path, tight, tight)
    assert run_post(tmp_path, supply=None).returncode != 0

    write_sweeps(tmp_path, tight, tight, voltage=VOLTAGE + 1e-3)
    assert run_post(tmp_path).returncode != 0

    write_sweeps(tmp_path, tight, tight)
    text = (tmp_path / "fullscale_tight.dat").read_text().splitlines()
    text[10] = text[10].split()[0] + " nan"
    (tmp_path / "fullscale_tight.dat").write_text("\n".join(text) + "\n")
    assert run_post(tmp_path).returncode != 0
