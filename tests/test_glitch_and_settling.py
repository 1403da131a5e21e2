"""Known answers for the code-0 glitches and the large-step settling."""

import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import dac  # noqa: E402
import exits_post  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from sequences import LARGE_STEPS, SAMPLE_BEFORE, SEQUENCES, changes, edge, stop_time  # noqa: E402

UA = 1e-6
NS = 1e-9


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def corners(points, step=0.01 * NS, end=200 * NS):
    """A piecewise-linear pin current through (time, current) corners, sampled finely."""
    time = numpy.arange(0, end + step / 2, step)
    return time, numpy.interp(time, [t for t, _ in points], [i for _, i in points])


# 16 uA held 2 ns past the edge at 50 ns, then through zero to -78 uA and back to 0 by 5 ns
ENTRY = [(0, 16 * UA), (52 * NS, 16 * UA), (53 * NS, -78 * UA), (55 * NS, 0.0), (200 * NS, 0.0)]
ENTRY_CHARGE = (16 * 2 + (16 ** 2 + 78 ** 2) / (2 * 94) + 78) * UA * NS


def test_glitch_of_a_known_entry():
    time, current = corners(ENTRY)
    sourced, sunk, charge = measure.glitch(time, current, 50 * NS, 100 * NS, 0.0)
    assert sourced == pytest.approx(78 * UA, rel=1e-6)
    assert sunk == pytest.approx(16 * UA, rel=1e-6)
    assert charge == pytest.approx(ENTRY_CHARGE, rel=1e-3)


def test_glitch_of_a_known_exit_spike():
    # 640 uA for 1 ns at the base of a triangle, settling to 1 uA
    time, current = corners([(0, 0.0), (52 * NS, 0.0), (53 * NS, 640 * UA), (54 * NS, 1 * UA), (200 * NS, 1 * UA)])
    sourced, sunk, charge = measure.glitch(time, current, 50 * NS, 100 * NS, 1 * UA)
    assert sourced == 0.0
    assert sunk == pytest.approx(640 * UA, rel=1e-6)
    expected = (1 * 2 + (1 ** 2 + 639 ** 2) / (2 * 640) + 639 / 2) * UA * NS
    assert charge == pytest.approx(expected, rel=1e-3)


def test_glitch_sign_is_kept():
    time, current = corners(ENTRY)
    sourced, sunk, charge = measure.glitch(time, -current, 50 * NS, 100 * NS, 0.0)
    assert sourced == pytest.approx(16 * UA, rel=1e-6)
    assert sunk == pytest.approx(78 * UA, rel=1e-6)
    assert charge == pytest.approx(ENTRY_CHARGE, rel=1e-3)


def test_glitch_counts_only_its_window():
    time, current = corners(ENTRY)
    late = measure.glitch(time, current, 54 * NS, 100 * NS, 0.0)
    assert late[2] == pytest.approx(0.5 * 78 * UA * NS * (1 / 2) ** 2 * 2, rel=1e-3)
    assert late[0] == pytest.approx(78 / 2 * UA, rel=1e-3)


@pytest.mark.parametrize("first, second", [(-30, -70), (-70, -30)])
def test_glitch_takes_the_larger_spike_in_either_order(first, second):
    time, current = corners([(0, 0.0), (60 * NS, 0.0), (61 * NS, first * UA), (62 * NS, 0.0),
                             (80 * NS, 0.0), (81 * NS, second * UA), (82 * NS, 0.0), (200 * NS, 0.0)])
    sourced, _, charge = measure.glitch(time, current, 50 * NS, 100 * NS, 0.0)
    assert sourced == pytest.approx(70 * UA, rel=1e-6)
    assert charge == pytest.approx(100 * UA * NS, rel=1e-3)


def test_glitch_refuses_a_window_outside_the_waveform():
    time, current = corners(ENTRY)
    with pytest.raises(MeasureError):
        measure.glitch(time, current, 150 * NS, 100 * NS, 0.0)
    with pytest.raises(MeasureError):
        measure.glitch(time, current, 50 * NS, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.glitch(time[:1], current[:1], 0.0, 1 * NS, 0.0)


def exits_wave(spikes):
    """The exits sequence with instant steps 2 ns after each edge and a 2 ns triangle on the steps in spikes."""
    sequence = SEQUENCES["exits"]
    points = [(0.0, 0.0)]
    level = 0.0
    for index, before, code in changes(sequence):
        start = edge(index) + 2 * NS
        points.append((start, level))
        peak = spikes.get(index)
        level = code * UA
        if peak is not None:
            points += [(start + 1 * NS, peak * UA), (start + 2 * NS, level)]
        else:
            points.append((start + 0.01 * NS, level))
    points.append((stop_time("exits"), level))
    return corners(points, step=0.05 * NS, end=stop_time("exits"))


def test_exits_glitches_name_every_step_into_and_out_of_zero():
    sequence = SEQUENCES["exits"]
    entries = {index: -20.0 * before for index, before, code in changes(sequence) if code == 0}
    leaving = {index: 600.0 + code for index, before, code in changes(sequence) if before == 0}
    time, current = exits_wave({**entries, **leaving})
    found = {name: rest for name, *rest in exits_post.glitches(time, current, sequence)}
    assert list(found) == ["exit_to_001", "entry_from_001", "exit_to_016", "entry_from_016",
                           "exit_to_128", "entry_from_128", "exit_to_255", "entry_from_255"]
    for before in [1, 16, 128, 255]:
        sourced, _, charge = found[f"entry_from_{before:03d}"]
        assert sourced == pytest.approx(20 * before * UA, rel=1e-3)
        # the old level held 2 ns, then a triangle through zero to -20 x before and back
        old, low = before, 20 * before
        expected = (old * 2 + (old ** 2 + low ** 2) / (2 * (old + low)) + low / 2) * UA * NS
        assert charge == pytest.approx(expected, rel=1e-3)
    for code in [1, 16, 128, 255]:
        sourced, sunk, charge = found[f"exit_to_{code:03d}"]
        assert sourced == 0.0
        assert sunk == pytest.approx((600 + code) * UA, rel=1e-3)
        expected = (code * 2 + (code ** 2 + 600 ** 2) / (2 * (code + 600)) + 600 / 2) * UA * NS
        assert charge == pytest.approx(expected, rel=1e-3)


def test_exits_glitches_need_steps_both_ways():
    time = numpy.arange(0, 3e-5, 1e-8)
    with pytest.raises(MeasureError):
        exits_post.glitches(time, numpy.zeros_like(time), [0, 0, 0])


def run_post(script, folder):
    return subprocess.run([sys.executable, str(BENCHES / script)], cwd=folder, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_exits_post_prints_the_glitches(tmp_path):
    time, current = exits_wave({2: -78.0, 1: 640.0})
    numpy.savetxt(tmp_path / "exits.dat", numpy.column_stack([time, current]))
    done = run_post("exits_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["entry_from_001_peak_sourced_ua"] == pytest.approx(78.0, abs=0.01)
    assert found["entry_from_016_peak_sourced_ua"] == 0.0
    assert found["exit_to_001_peak_sunk_ua"] == pytest.approx(640.0, abs=0.01)
    assert found["exit_to_016_peak_sunk_ua"] == pytest.approx(16.0, abs=0.01)
    assert found["exit_to_016_glitch_pc"] == pytest.approx(16 * 2 * 1e-3, abs=1e-3)


def test_exits_post_fails_on_garbled_data(tmp_path):
    (tmp_path / "exits.dat").write_text("1e-9 0\n2e-9 nan-ish\n")
    assert run_post("exits_post.py", tmp_path).returncode != 0


def settling_wave(sequence, taus):
    """Each code approached exponentially from the level at its edge, with taus[index] or 20 ns."""
    time = numpy.arange(0, stop_time("dac"), 0.5 * NS)
    current = numpy.zeros_like(time)
    level = 0.0
    for index, code in enumerate(sequence):
        span = (time >= edge(index)) & (time < edge(index + 1))
        elapsed = time[span] - edge(index)
        current[span] = code * UA + (level - code * UA) * numpy.exp(-elapsed / taus.get(index, 20 * NS))
        level = current[span][-1]
    current[time >= edge(len(sequence))] = level
    return time, current


def large_figures(taus, static=None):
    sequence = SEQUENCES["dac"]
    time, current = settling_wave(sequence, taus)
    static = static or {code: code * UA for code in sequence}
    return figures("\n".join(dac.large_steps(time, current, sequence, static)))


def test_large_steps_are_the_listed_ones():
    found = large_figures({})
    steps = {name[:len("large00_000_to_000")] for name in found if name.startswith("large") and name[5].isdigit()}
    expected = {f"large{index:02d}_{before:03d}_to_{code:03d}" for index, before, code in changes(SEQUENCES["dac"])
                if (before, code) in LARGE_STEPS}
    assert steps == expected
    assert "large25_001_to_255" in steps and "large26_255_to_001" in steps and "large33_002_to_192" in steps
    assert "large10_254_to_001" not in steps


def test_large_step_settling_in_both_bands():
    tau = 40 * NS
    found = large_figures({25: tau})
    # from about 1 uA to 255 uA
    assert found["large25_001_to_255_half_lsb_ns"] == pytest.approx(40 * math.log(254 / 0.5), abs=0.5)
    assert found["large25_001_to_255_tenth_lsb_ns"] == pytest.approx(40 * math.log(254 / 0.1), abs=0.5)
    assert found["large25_001_to_255_half_lsb_settled"] == 1
    assert found["large25_001_to_255_tenth_lsb_settled"] == 1


def test_large_step_settling_downwards():
    found = large_figures({26: 50 * NS})
    assert found["large26_255_to_001_half_lsb_ns"] == pytest.approx(50 * math.log(254 / 0.5), abs=0.5)
    assert found["large26_255_to_001_tenth_lsb_ns"] == pytest.approx(50 * math.log(254 / 0.1), abs=0.5)


def test_large_step_against_its_dc_current():
    # settled 0.3 LSB from the ideal current, so only the DC current puts it inside 0.1 LSB
    sequence = SEQUENCES["dac"]
    static = {code: code * UA for code in sequence}
    time, current = settling_wave(sequence, {})
    current = current + 0.3 * UA * (time >= edge(33))
    static[192] = 192.3 * UA
    found = figures("\n".join(dac.large_steps(time, current, sequence, static)))
    assert found["large33_002_to_192_tenth_lsb_settled"] == 1
    static[192] = 192 * UA
    found = figures("\n".join(dac.large_steps(time, current, sequence, static)))
    assert found["large33_002_to_192_tenth_lsb_settled"] == 0
    assert found["large33_002_to_192_half_lsb_settled"] == 1


def test_large_step_that_never_settles():
    # 125 ns reaches 0.5 LSB at 779 ns but 0.1 LSB only at 979 ns, after the sample at 950 ns
    found = large_figures({27: 125 * NS, 29: 600 * NS})
    assert found["large27_001_to_255_half_lsb_ns"] == pytest.approx(125 * math.log(254 / 0.5), abs=1)
    assert found["large27_001_to_255_half_lsb_settled"] == 1
    assert found["large27_001_to_255_tenth_lsb_ns"] == pytest.approx(950, abs=0.01)
    assert found["large27_001_to_255_tenth_lsb_settled"] == 0
    assert found["large29_015_to_255_half_lsb_settled"] == 0
    assert found["large_step_half_lsb_settled"] == 0
    assert found["worst_large_step_half_lsb"] == 29
    assert found["large_step_tenth_lsb_settled"] == 0


@pytest.mark.parametrize("slow, fast", [(26, 30), (30, 26)])
def test_worst_large_step_in_either_order(slow, fast):
    found = large_figures({slow: 100 * NS, fast: 60 * NS})
    assert found["worst_large_step_half_lsb"] == slow
    assert found["large_step_half_lsb_ns"] == pytest.approx(100 * math.log(254 / 0.5), abs=1)
    assert found["large_step_half_lsb_settled"] == 1


def test_large_steps_refuse_a_sequence_without_one():
    time = numpy.arange(0, 2e-5, 1e-9)
    with pytest.raises(MeasureError):
        dac.large_steps(time, numpy.zeros_like(time), [0, 5, 6], {0: 0.0, 5: 5 * UA, 6: 6 * UA})


def test_settling_before_counts_the_last_entry():
    # inside the band at 100 ns, out again from 200 ns, back for good at 300 ns
    time = numpy.arange(0, 1000 * NS, 1 * NS)
    signal = numpy.where(time < 100 * NS, 0.0, 1.0)
    signal = numpy.where((time >= 200 * NS) & (time < 300 * NS), 0.5, signal)
    settle, settled = measure.settling_before(time, signal, 0.0, 900 * NS, 1.0, 0.1)
    assert settled and settle == pytest.approx(300 * NS, abs=1.5 * NS)
    assert measure.settling_before(time, signal, 400 * NS, 900 * NS, 1.0, 0.1) == (0.0, True)
    assert measure.settling_before(time, signal, 0.0, 250 * NS, 1.0, 0.1) == (pytest.approx(250 * NS), False)
    with pytest.raises(MeasureError):
        measure.settling_before(time, signal, 0.0, 2000 * NS, 1.0, 0.1)


def test_sample_point_is_the_end_of_the_window():
    sequence = SEQUENCES["dac"]
    time, current = settling_wave(sequence, {})
    # a disturbance just before the sample point must be seen, one just after it must not
    late = (time > edge(32) - SAMPLE_BEFORE - 5 * NS) & (time < edge(32) - SAMPLE_BEFORE + 5 * NS)
    after = (time > edge(32) - SAMPLE_BEFORE + 5 * NS) & (time < edge(32))
    static = {code: code * UA for code in sequence}
    seen = figures("\n".join(dac.large_steps(time, current + late * 2 * UA, sequence, static)))
    unseen = figures("\n".join(dac.large_steps(time, current + after * 2 * UA, sequence, static)))
    assert seen["large31_001_to_128_half_lsb_settled"] == 0
    assert unseen["large31_001_to_128_half_lsb_settled"] == 1
