"""Known answers for the wake-up, power-down entry and power-up measurements."""

import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import powerdown_post  # noqa: E402
import powerup_post  # noqa: E402
from measure import MeasureError  # noqa: E402

UA = 1e-6
US = 1e-6
VDD = 1.8


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def post(script, folder):
    """(exit code, printed figures, standard error) of a post script run on a folder."""
    done = subprocess.run([sys.executable, str(BENCHES / script)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    return done.returncode, figures(done.stdout), done.stderr


def powerdown_wave(wake=3.3 * US, settled=10.0 * US, sleep=23.3 * US, spike=-4 * UA, end=26 * US):
    """EN high from wake to sleep; the pin ramps to 255 uA and stays within 0.1 LSB from settled on,
    with one excursion of 0.8 LSB at settled - 1 us, and one spike after EN falls."""
    time = numpy.arange(0, end, 2e-9)
    current = numpy.where(time < wake, 0.0, numpy.minimum((time - wake) / (settled - 2 * US - wake), 1.0) * 255 * UA)
    current[(time > settled - 1.01 * US) & (time < settled - 0.99 * US)] += 0.8 * UA
    current[(time > settled) & (time < sleep)] = 255 * UA + 0.1 * UA * numpy.sin(time[(time > settled) & (time < sleep)] * 1e7)
    after = time >= sleep
    current[after] = 255 * UA * numpy.exp(-(time[after] - sleep) / 20e-9)
    current[(time > sleep + 0.1 * US) & (time < sleep + 0.102 * US)] = spike
    enable = numpy.where((time >= wake) & (time < sleep), VDD, 0.0)
    supply = numpy.full_like(time, VDD)
    return time, current, enable, supply


def write(path, time, *columns):
    table = numpy.column_stack([value for column in columns for value in (time, column)])
    numpy.savetxt(path, table)


def test_enable_edges_are_found_in_order():
    time, _, enable, supply = powerdown_wave()
    wake, sleep = powerdown_post.enable_edges(time, enable, supply)
    assert wake == pytest.approx(3.3 * US, abs=3e-9)
    assert sleep == pytest.approx(23.3 * US, abs=3e-9)


def test_enable_that_falls_before_it_rises_is_refused():
    time, _, enable, supply = powerdown_wave()
    with pytest.raises(MeasureError):
        powerdown_post.enable_edges(time, VDD - enable, supply)


def test_wakeup_counts_from_the_rising_edge_to_the_last_excursion():
    time, current, enable, supply = powerdown_wave()
    settle, final = powerdown_post.wakeup(time, current, 3.3 * US, 23.3 * US)
    # the 0.8 LSB excursion ends at 9.01 us, 5.71 us after EN rose
    assert settle == pytest.approx(5.71 * US, abs=0.01 * US)
    assert final == pytest.approx(255 * UA, abs=0.05 * UA)


def test_wakeup_refuses_a_pin_far_from_full_scale():
    time, current, _, _ = powerdown_wave()
    with pytest.raises(MeasureError):
        powerdown_post.wakeup(time, current / 2, 3.3 * US, 23.3 * US)


def test_powerdown_post_prints_the_sourced_peak(tmp_path):
    write(tmp_path / "powerdown.dat", *powerdown_wave(spike=-4 * UA))
    code, found, errors = post("powerdown_post.py", tmp_path)
    assert code == 0, errors
    assert found["pd_entry_sourced_ua"] == pytest.approx(4.0, abs=0.01)
    assert found["pd_entry_sunk_ua"] == pytest.approx(255.0, abs=0.2)
    assert found["wakeup_us"] == pytest.approx(5.71, abs=0.01)


def test_powerdown_post_reads_no_sourcing_as_zero(tmp_path):
    write(tmp_path / "powerdown.dat", *powerdown_wave(spike=3 * UA))
    code, found, errors = post("powerdown_post.py", tmp_path)
    assert code == 0, errors
    assert found["pd_entry_sourced_ua"] == 0


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 0\n", "0 1 0 x 0 1\n1 2 0 1 0 1\n"])
def test_powerdown_post_fails_on_missing_or_garbled_data(tmp_path, text):
    (tmp_path / "powerdown.dat").write_text(text)
    code, found, errors = post("powerdown_post.py", tmp_path)
    assert code != 0


def powerup_wave(first=40 * UA, second=300 * UA, step=5e-9):
    """VDD ramps from 25 to 27 us; two 100 ns pulses on the pin, then full scale from 30 us."""
    time = numpy.arange(0, 55 * US, step)
    supply = numpy.clip((time - 25 * US) / (2 * US), 0, 1) * VDD
    current = numpy.where(time > 30 * US, 255 * UA, 0.0)
    current[(time > 10 * US) & (time < 10.1 * US)] = first
    current[(time > 28 * US) & (time < 28.1 * US)] = second
    gate = numpy.full_like(time, 0.7)
    return time, current, supply, gate


@pytest.mark.parametrize("first, second", [(400 * UA, 300 * UA), (300 * UA, 400 * UA)])
def test_powerup_peak_is_the_larger_pulse_in_either_order(first, second):
    time, current, _, _ = powerup_wave(first, second)
    peak, when = powerup_post.peak(time, current)
    assert peak == pytest.approx(400 * UA)
    assert when == pytest.approx(10.05 * US if first > second else 28.05 * US, abs=0.06 * US)


def test_average_of_a_known_pulse():
    time = numpy.arange(0, 2 * US, 1e-9)
    current = numpy.where((time >= 1 * US) & (time < 1.01 * US), 500 * UA, 100 * UA)
    late, mean = powerup_post.averaged(time, current, 100e-9)
    # 10 ns of 500 uA in a 100 ns window over 100 uA adds 40 uA
    assert mean.max() == pytest.approx(140 * UA, rel=0.02)
    assert late[0] == pytest.approx(100e-9)


def test_average_refuses_a_short_waveform():
    with pytest.raises(MeasureError):
        powerup_post.averaged(numpy.array([0, 50e-9]), numpy.array([1.0, 1.0]), 100e-9)


def test_powerup_post_counts_the_lead_before_vdd(tmp_path):
    write(tmp_path / "powerup.dat", *powerup_wave(first=900 * UA, second=100 * UA))
    code, found, errors = post("powerup_post.py", tmp_path)
    assert code == 0, errors
    # the 100 ns pulses are as long as the averaging window
    assert found["powerup_peak_ua"] == pytest.approx(900, rel=0.06)
    assert found["powerup_spike_ua"] == pytest.approx(900, abs=0.01)
    assert found["powerup_peak_vdd_v"] == pytest.approx(0)
    assert found["powerup_us"] == pytest.approx(30 - 25 - 1.7 / VDD * 2, abs=0.01)


def test_powerup_post_fails_on_a_missing_file(tmp_path):
    code, found, errors = post("powerup_post.py", tmp_path)
    assert code != 0


def test_powerup_post_averages_a_nanosecond_spike(tmp_path):
    time, current, supply, gate = powerup_wave(first=0.0, second=0.0, step=0.1e-9)
    current[(time > 40 * US) & (time < 40.002 * US)] = 700 * UA
    write(tmp_path / "powerup.dat", time, current, supply, gate)
    code, found, errors = post("powerup_post.py", tmp_path)
    assert code == 0, errors
    # 2 ns at 445 uA above full scale in 100 ns adds about 9 uA
    assert found["powerup_peak_ua"] == pytest.approx(255 + 445 * 0.02, abs=1.5)
    assert found["powerup_spike_ua"] == pytest.approx(700, abs=0.01)
