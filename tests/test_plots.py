import importlib.util
import random
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("shirova_plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# slope of the full-scale sweep

def test_slope_of_a_known_line():
    voltage = numpy.linspace(0.7, 1.6, 91)
    slope, nominal = plots.sweep_slope(voltage, 255e-6 + 20e-12 * (voltage - 1.2))
    assert slope == pytest.approx(20e-12, rel=1e-3)
    assert nominal == pytest.approx(255e-6, rel=1e-9)


def test_slope_keeps_its_sign():
    voltage = numpy.linspace(0.7, 1.6, 91)
    slope, _ = plots.sweep_slope(voltage, 255e-6 - 5e-12 * voltage)
    assert slope == pytest.approx(-5e-12, rel=1e-3)


@pytest.mark.parametrize("voltage, current", [
    ([0.7, 1.6], [1.0, 1.0]),
    ([1.6, 1.2, 0.7], [1.0, 1.0, 1.0]),
    ([0.7, 1.2, 1.6], [1.0, float("nan"), 1.0]),
    ([1.3, 1.4, 1.6], [1.0, 1.0, 1.0]),
    ([0.7, 1.2, 1.6], [1.0, 1.0]),
])
def test_bad_sweep_is_refused(voltage, current):
    with pytest.raises(plots.PlotError):
        plots.sweep_slope(voltage, current)


# the model's INL and DNL

def model_lines(skip=None, extra=()):
    lines = ["inl_3sigma_lsb = 0.31", "worst INL at load line"]
    for code in range(256):
        lines += [f"code_{code:03d}_inl_lsb = {code / 1000}", f"code_{code:03d}_inl_sigma_lsb = {code / 10000}"]
        if code:
            lines += [f"code_{code:03d}_dnl_lsb = {-code / 1000}", f"code_{code:03d}_dnl_sigma_lsb = 0.02"]
    lines = [line for line in lines if not line.startswith(skip or "-")] + list(extra)
    random.Random(1).shuffle(lines)
    return "\n".join(lines)


def test_linearity_of_every_code_in_any_order():
    inl, inl_sigma, dnl, dnl_sigma = plots.read_linearity(model_lines())
    assert inl.shape == (256,) and dnl.shape == (255,)
    assert inl[200] == pytest.approx(0.2)
    assert inl_sigma[200] == pytest.approx(0.02)
    assert dnl[0] == pytest.approx(-0.001)
    assert dnl[254] == pytest.approx(-0.255)
    assert numpy.all(dnl_sigma == 0.02)


@pytest.mark.parametrize("skip, extra", [
    ("code_017_inl_lsb", ()),
    ("code_255_dnl_sigma_lsb", ()),
    ("code_", ()),
    (None, ["code_040_inl_lsb = 0.1"]),
    (None, ["code_041_dnl_lsb = abc"]),
    (None, ["code_042_inl_sigma_lsb = nan"]),
    (None, ["code_043_dnl_sigma_lsb = -0.01"]),
])
def test_missing_or_garbled_linearity_fails(skip, extra):
    with pytest.raises(plots.PlotError):
        plots.read_linearity(model_lines(skip, extra))


def test_linearity_asked_for_without_a_model_run_fails(tmp_path, capsys):
    assert plots.main(["linearity", "--reuse", "--runs", str(tmp_path)]) == 1
    assert "no model run" in capsys.readouterr().err


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["inl", "--reuse", "--runs", str(tmp_path)])


# waveforms and run folders

def test_step_trace_from_its_start_in_lsb():
    time = numpy.linspace(0, 2e-6, 2001)
    current = numpy.where(time >= 1e-6, 128e-6, 127e-6)
    after, error = plots.step_trace(time, current, 0.9e-6, 128e-6, 0.5e-6)
    assert after[0] == pytest.approx(0, abs=1) and after[-1] == pytest.approx(500, abs=1)
    assert error[0] == pytest.approx(-1) and error[-1] == pytest.approx(0)
    assert numpy.count_nonzero(error < -0.5) in (99, 100)


def test_step_trace_outside_the_waveform_fails():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(plots.PlotError):
        plots.step_trace(time, time, 0.8e-6, 0.0, 0.5e-6)


def loop_runs(base, skip=None):
    for corner in plots.CORNERS:
        for code in plots.LOOP_CODES:
            for pin in (0, 1):
                if (corner, code, pin) != skip:
                    (base / "loop" / "spec" / "loop" / f"{corner}_code_{code}.0_pin_high_{pin}.0").mkdir(parents=True)


def test_loop_folders_by_corner_code_and_pin(tmp_path):
    loop_runs(tmp_path)
    found = plots.loop_folders(tmp_path)
    assert len(found) == 18
    assert found["ss_cold", 16, 1].name == "ss_cold_code_16.0_pin_high_1.0"


def test_missing_loop_run_fails(tmp_path):
    loop_runs(tmp_path, skip=("ff_hot", 1, 1))
    with pytest.raises(plots.PlotError):
        plots.loop_folders(tmp_path)


def test_dac_current_of_a_sample(tmp_path):
    sequence = plots.SEQUENCES["dac"]
    lines = []
    for index, code in enumerate(sequence):
        lines += [f"sample{index:02d}_code{code:03d}_ua = {code + 0.1:.4f}",
                  f"sample{index:02d}_code{code:03d}_dc_ua = {code - 0.02:.4f}"]
    log = tmp_path / "command.log"
    log.write_text("\n".join(lines))
    assert plots.dc_current(log, 25) == pytest.approx(254.98e-6)
    log.write_text("\n".join(lines[:-2]))
    with pytest.raises(plots.PlotError):
        plots.dc_current(log, 25)


def test_committed_pictures_are_small():
    pictures = list((ROOT / "doc").glob("*.png"))
    assert pictures
    for path in pictures:
        assert path.stat().st_size < 150 * 1024, path.name
