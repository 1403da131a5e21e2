"""Known answers for the bench measurements."""

import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import dac  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from sequences import SAMPLE_BEFORE, SEQUENCES, edge, stop_time  # noqa: E402


def two_pole(frequency, gain, first, second, sign=1):
    s = 1j * frequency
    return sign * gain / ((1 + s / first) * (1 + s / second))


def test_tian_combination_gives_the_return_ratio():
    # dependent source of gain 100 with 1 kOhm output resistance into a 9 kOhm load
    gain, source, load = 100.0, 1e3, 9e3
    tv = gain + source / load
    ti = (1 + gain) * load / source
    assert measure.tian_loop_gain(tv, ti) == pytest.approx(gain * load / (source + load), rel=1e-12)


def test_phase_margin_of_two_poles():
    frequency = numpy.logspace(0, 9, 2000)
    loop = two_pole(frequency, 1e4, 100.0, 1e6)
    unity = 100 * math.sqrt(1e4)  # rough start for the exact crossing below
    low, high = 1e3, 1e8
    for _ in range(200):
        unity = math.sqrt(low * high)
        if abs(two_pole(unity, 1e4, 100.0, 1e6)) > 1:
            low = unity
        else:
            high = unity
    expected = 180 - math.degrees(math.atan(unity / 100)) - math.degrees(math.atan(unity / 1e6))
    margin, found, dc = measure.phase_margin(frequency, loop)
    assert margin == pytest.approx(expected, abs=0.2)
    assert found == pytest.approx(unity, rel=0.01)
    assert dc == pytest.approx(80.0, abs=0.01)


def test_phase_margin_moves_with_the_second_pole():
    frequency = numpy.logspace(0, 9, 2000)
    wide, _, _ = measure.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 2e6))
    narrow, _, _ = measure.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 1e6))
    assert wide - narrow > 10


def test_positive_feedback_is_refused():
    frequency = numpy.logspace(0, 9, 500)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 1e6, sign=-1))


@pytest.mark.parametrize("phases, margin, unity", [
    ([-90, -100, -150, -170, -175], 20.0, 316.2),   # the second crossing is the worse
    ([-90, -160, -100, -110, -120], 36.2, 5.87),    # the first crossing is the worse
])
def test_worst_of_two_crossings_in_either_order(phases, margin, unity):
    frequency = numpy.array([1.0, 10.0, 100.0, 1000.0, 1e4])
    magnitude = numpy.array([10.0, 0.5, 2.0, 0.5, 0.1])
    loop = magnitude * numpy.exp(1j * numpy.radians(phases))
    found, at, _ = measure.phase_margin(frequency, loop)
    assert found == pytest.approx(margin, abs=0.2)
    assert at == pytest.approx(unity, rel=0.01)


def test_loop_that_never_reaches_unity_is_refused():
    frequency = numpy.logspace(0, 3, 50)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1e4, 1e6, 1e7))


def test_settling_of_an_exponential():
    time = numpy.linspace(0, 1e-6, 20001)
    start, tau = 100e-9, 30e-9
    rising = numpy.where(time < start, 0.0, 1 - numpy.exp(-(time - start) / tau))
    assert measure.settling_time(time, rising, start, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)
    falling = 1 - rising
    assert measure.settling_time(time, falling, start, 0.0, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settling_counts_from_the_given_edge():
    time = numpy.linspace(0, 1e-6, 10001)
    signal = numpy.where(time < 300e-9, 0.0, 1.0)
    assert measure.settling_time(time, signal, 200e-9, 1.0, 0.1) == pytest.approx(100e-9, rel=0.01)
    assert measure.settling_time(time, signal, 300e-9 + 1e-9, 1.0, 0.1) == 0.0


def test_settling_that_never_ends_is_refused():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settling_time(time, time * 1e6, 0.0, 2.0, 0.1)
    with pytest.raises(MeasureError):
        measure.settling_time(time, time, 2e-6, 0.0, 0.1)


@pytest.mark.parametrize("measured, index", [([1.0, 5.0, 2.0], 1), ([5.0, 1.0, 2.0], 0), ([1.0, 2.0, -4.0], 2)])
def test_worst_error_either_order(measured, index):
    error, found = measure.worst_error(measured, [1.0, 1.0, 1.0], 2.0)
    assert found == index
    assert error == pytest.approx(abs(measured[index] - 1.0) / 2.0)


def test_sampling_outside_the_waveform_is_refused():
    with pytest.raises(MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], [1.5])
    assert measure.sample([0.0, 1.0], [0.0, 2.0], [0.25])[0] == pytest.approx(0.5)


def test_missing_and_garbled_wrdata(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1 2\n3 four\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, 2)
    narrow = tmp_path / "narrow.dat"
    narrow.write_text("1 2\n3 4\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(narrow, 3)


def run_post(script, folder):
    return subprocess.run([sys.executable, str(BENCHES / script)], cwd=folder, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def sequence_wave(sequence, offsets):
    time = numpy.arange(0, stop_time("dac"), 10e-9)
    current = numpy.zeros_like(time)
    for index, code in enumerate(sequence):
        current[time >= edge(index)] = code * 1e-6 + offsets.get(index, 0.0)
    return time, current


def test_dac_errors_against_ideal_and_dc():
    sequence = SEQUENCES["dac"]
    bad = sequence.index(16)
    time, current = sequence_wave(sequence, {bad: 0.7e-6})
    static = {code: code * 1e-6 for code in sequence}
    static[16] = 16.3e-6
    found = figures("\n".join(dac.evaluate(time, current, sequence, static)))
    assert found["code_error_lsb"] == pytest.approx(0.7, abs=1e-3)
    assert found["worst_sample"] == bad
    assert found["dc_error_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert found[f"sample{bad:02d}_code016_ua"] == pytest.approx(16.7, abs=1e-3)


def test_dac_samples_just_before_the_next_edge():
    sequence = SEQUENCES["dac"]
    time, current = sequence_wave(sequence, {})
    # a glitch right after each edge must not be seen, one inside the sampling point must
    late = (time % 1e-6 > (edge(0) % 1e-6) - SAMPLE_BEFORE - 5e-9) & (time % 1e-6 < (edge(0) % 1e-6) - SAMPLE_BEFORE + 5e-9)
    early = (time % 1e-6 > (edge(0) % 1e-6)) & (time % 1e-6 < (edge(0) % 1e-6) + 100e-9)
    static = {code: code * 1e-6 for code in sequence}
    assert figures("\n".join(dac.evaluate(time, current + early * 5e-6, sequence, static)))["code_error_lsb"] < 1e-3
    assert figures("\n".join(dac.evaluate(time, current + late * 5e-6, sequence, static)))["code_error_lsb"] > 4


def test_dc_currents_parse_and_refuse():
    log = "dc_current 0 1e-12\ndc_current 16 1.6e-05\n"
    assert dac.dc_currents(log, [0, 16]) == {0: 1e-12, 16: 1.6e-05}
    with pytest.raises(MeasureError):
        dac.dc_currents(log, [0, 16, 255])
    with pytest.raises(MeasureError):
        dac.dc_currents(log + "dc_current 16 1.7e-05\n", [0, 16])
    with pytest.raises(MeasureError):
        dac.dc_currents("dc_current 16 nope\n", [16])


def test_step_post_on_a_known_step(tmp_path):
    time = numpy.arange(0, stop_time("step"), 1e-9)
    start, tau = edge(2), 30e-9
    current = numpy.where(time < start, 127e-6, 128e-6 - 1e-6 * numpy.exp(-(time - start) / tau))
    numpy.savetxt(tmp_path / "step.dat", numpy.column_stack([time, current]))
    done = run_post("step_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_ns"] == pytest.approx(30 * math.log(2), abs=1.5)


def test_loop_post_on_two_poles(tmp_path):
    frequency = numpy.logspace(0, 9, 2000)
    loop = two_pole(frequency, 1e4, 100.0, 1e6)
    numpy.savetxt(tmp_path / "loop.dat", numpy.column_stack([frequency, loop.real, loop.imag]))
    done = run_post("loop_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["pm_deg"] == pytest.approx(51.8, abs=0.5)


@pytest.mark.parametrize("script", ["step_post.py", "loop_post.py", "dac.py"])
def test_posts_fail_without_data(tmp_path, script):
    assert run_post(script, tmp_path).returncode != 0


def test_exits_find_every_step_out_of_zero():
    import exits_post
    sequence = SEQUENCES["exits"]
    time = numpy.arange(0, stop_time("exits"), 1e-9)
    current = numpy.zeros_like(time)
    for index, code in enumerate(sequence):
        start = edge(index)
        if code:
            rise = 1 - numpy.exp(-numpy.clip(time - start, 0, None) / 20e-9)
            current = numpy.where(time >= start, code * 1e-6 * rise, current)
        else:
            current = numpy.where(time >= start, 0.0, current)
    found = exits_post.exits(time, current, sequence)
    assert [code for code, _, _ in found] == [1, 16, 128, 255]
    for code, settle, error in found:
        assert settle == pytest.approx(20e-9 * math.log(2 * code), rel=0.05)
        assert error < 1e-3


def test_exits_refuse_a_sequence_without_zero():
    import exits_post
    time = numpy.arange(0, 3e-5, 1e-8)
    with pytest.raises(MeasureError):
        exits_post.exits(time, numpy.zeros_like(time), [0, 0, 0])


def test_powerup_time_from_the_supply_crossing():
    import powerup_post
    time = numpy.arange(0, 30e-6, 2e-9)
    supply = numpy.minimum(time / 2e-6, 1.0) * 1.8
    current = numpy.where(time < 5e-6, 0.0, 255e-6 * (1 - numpy.exp(-(time - 5e-6) / 1e-6)))
    settle, final = powerup_post.powerup_time(time, current, supply)
    ready = 1.7 / 1.8 * 2e-6
    assert settle == pytest.approx(5e-6 + 1e-6 * math.log(510) - ready, rel=0.01)
    assert final == pytest.approx(255e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        powerup_post.powerup_time(time, current * 0.5, supply)
    with pytest.raises(MeasureError):
        powerup_post.powerup_time(time, current, supply * 0.9)


@pytest.mark.parametrize("script", ["exits_post.py", "powerup_post.py"])
def test_record_posts_fail_without_data(tmp_path, script):
    assert run_post(script, tmp_path).returncode != 0
