"""Known answers for the ready bench's measurements, on waveforms drawn by hand."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import ready_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
US = 1e-6


def ramp(time, points):
    """Piecewise-linear waveform through (time in us, value) points, flat outside them."""
    at, value = zip(*points)
    return numpy.interp(time, numpy.array(at) * US, value)


def waves(**changes):
    """A run of the bench in which every figure is known.

    Every corner of a waveform sits on the 0.1 us grid, so linear interpolation is exact. The slow
    rise reaches 1.26 V at 350 us, where READY rises; the slow fall releases READY at about 1.17 V;
    the fast ramp reaches 1.26 V at 11.4 us and READY crosses VDD/2 at 12.9 us; READY falls 200 ns
    after EN and rises 1.3 us after it.
    """
    time = numpy.round(numpy.arange(0, 520.05, 0.1), 1) * US
    rise = ramp(time, [(0, 0), (500, VDD)])
    fall = ramp(time, [(20, VDD), (520, 0)])
    fast = ramp(time, [(10, 0), (12, VDD)])
    wave = {
        "vdd_rise": rise,
        "ready_rise": ramp(time, [(349.9, 0), (350.1, VDD)]),
        "vdd_fall": fall,
        "ready_fall": fall * ramp(time, [(195, 1), (195.2, 0)]),
        "vdd_fast": fast,
        "ready_fast": fast * ramp(time, [(12.8, 0), (13.0, 1)]),
        "vgu_fast": ramp(time, [(11, 1.5), (12, 0.005)]),
        "en_enable": ramp(time, [(0, 0), (2, VDD), (100, VDD), (100.2, 0), (150, 0), (150.2, VDD)]),
        "ready_enable": ramp(time, [(4, 0), (4.2, VDD), (100.2, VDD), (100.4, 0), (151.3, 0), (151.5, VDD)]),
        "iref_clamp": numpy.full_like(time, 0.012),
        "vcas_clamp": ramp(time, [(0, 0.5), (100, 0.045)]),
        "ready_awake": ramp(time, [(0, 0), (5, VDD)]),
        "awake_supply": ramp(time, [(0, 5e-6), (200, 0.6e-6)]),
        "awake_leakage": numpy.full_like(time, 0.1e-9),
        "ready_asleep": numpy.zeros_like(time),
        "asleep_supply": ramp(time, [(0, 1e-6), (250, 0.04e-9)]),
    }
    wave.update(changes)
    columns = []
    for name in ready_post.VECTORS:
        columns += [time, wave[name]]
    return time, numpy.column_stack(columns)


def found(table):
    return {name: value for name, value, _ in ready_post.figures(table)}


def test_every_figure_of_a_known_run():
    _, table = waves()
    figures = found(table)
    assert figures["ready_threshold_v"] == pytest.approx(1.26, abs=1e-6)
    assert figures["ready_release_v"] == pytest.approx(VDD * (1 - 175.1 / 500), abs=1e-6)
    assert figures["ready_edges"] == 1
    assert figures["ready_delay_us"] == pytest.approx(1.5, abs=1e-6)
    assert figures["vgu_at_ready_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["ready_fall_ns"] == pytest.approx(200.0, abs=1e-3)
    assert figures["ready_wake_us"] == pytest.approx(1.3, abs=1e-6)
    assert figures["clamp_iref_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["clamp_vcas_mv"] == pytest.approx(45.0, abs=1e-6)
    assert figures["clamp_leakage_na"] == pytest.approx(0.1, abs=1e-9)
    assert figures["enabled_supply_ua"] == pytest.approx(0.6, abs=1e-9)
    assert figures["disabled_supply_na"] == pytest.approx(0.04, abs=1e-9)


def test_the_fall_and_the_wake_take_their_own_edges():
    # a READY that answers EN's fall late and its rise early must move both figures apart
    time, _ = waves()
    ready = ramp(time, [(4, 0), (4.2, VDD), (100.5, VDD), (100.7, 0), (150.3, 0), (150.5, VDD)])
    figures = found(waves(ready_enable=ready)[1])
    assert figures["ready_fall_ns"] == pytest.approx(500.0, abs=1e-3)
    assert figures["ready_wake_us"] == pytest.approx(0.3, abs=1e-6)


def test_averages_weigh_uneven_steps_by_time():
    time = numpy.array([0.0, 1.0, 1.5, 4.0])
    signal = numpy.array([0.0, 2.0, 2.0, 2.0])
    assert ready_post.average(time, signal, 0.0, 4.0) == pytest.approx(1.75)
    assert ready_post.average(time, signal, 0.5, 2.0) == pytest.approx((0.5 * 1.5 + 2.0) / 1.5)


def test_chatter_counts_every_edge_and_keeps_the_first_rise():
    time, _ = waves()
    ready = ramp(time, [(299.9, 0), (300.1, VDD), (310, VDD), (310.2, 0), (349.9, 0), (350.1, VDD)])
    figures = found(waves(ready_rise=ready)[1])
    assert figures["ready_edges"] == 3
    assert figures["ready_threshold_v"] == pytest.approx(1.08, abs=1e-6)


def test_supply_current_keeps_its_sign():
    time, _ = waves()
    figures = found(waves(awake_supply=numpy.full_like(time, -0.6e-6))[1])
    assert figures["enabled_supply_ua"] == pytest.approx(-0.6, abs=1e-9)


@pytest.mark.parametrize("name, level", [
    ("ready_rise", 0.0),     # READY never rises
    ("ready_fast", 0.0),     # nor on the fast ramp
    ("ready_awake", 0.0),    # the awake cell is not awake
    ("ready_asleep", VDD),   # the cell with EN low is not asleep
    ("ready_fall", 0.0),     # READY is low before the supply falls
])
def test_a_run_that_cannot_be_measured_fails(name, level):
    time, _ = waves()
    with pytest.raises(MeasureError):
        ready_post.figures(waves(**{name: numpy.full_like(time, level)})[1])


def test_a_run_cut_short_fails():
    _, table = waves()
    with pytest.raises(MeasureError):
        ready_post.figures(table[table[:, 0] < 400 * US])


def test_a_slow_ramp_that_is_no_supply_fails():
    time, _ = waves()
    with pytest.raises(MeasureError):
        ready_post.figures(waves(vdd_rise=ramp(time, [(0, 0), (500, 3.3)]))[1])


def run_post(folder):
    return subprocess.run([sys.executable, str(BENCHES / "ready_post.py")], cwd=folder, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_the_script_prints_every_figure(tmp_path):
    _, table = waves()
    numpy.savetxt(tmp_path / "ready.dat", table)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert [name for name, _, _ in ready_post.figures(table)] == list(printed)
    assert float(printed["ready_delay_us"]) == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("case", [None, "ready_garbled.dat", "ready_narrow.dat"])
def test_the_script_fails_on_a_missing_or_garbled_file(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "ready.dat")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ready_post" in done.stderr
