"""Known answers for the model bench's readings of its simulations, with the simulator stood in by files."""

import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "doc"))

import model_bench as bench  # noqa: E402
import plots  # noqa: E402
import shirova_model as model  # noqa: E402
from measure import MeasureError  # noqa: E402

UNIT = 1e-6
SUPPLY = 1.8


class FakeRun:
    """Stands in for ngspice: keeps each deck's extra lines, writes the given files and returns a log."""

    def __init__(self, folder, files=None, log=""):
        self.folder, self.files, self.log, self.decks = folder, files or {}, log, {}

    def __call__(self, deck, name, extra=()):
        self.decks[name] = list(extra)
        for file, table in self.files.items():
            numpy.savetxt(self.folder / file, table)
        return self.log


# printed values

def test_printed_reads_each_name_once():
    log = "unit = 1.000180865285772e-06\nNote: done\nswitch_drop = 3.5e-03\n"
    assert bench.printed(log, ["unit", "switch_drop"]) == {"unit": 1.000180865285772e-06, "switch_drop": 3.5e-3}


@pytest.mark.parametrize("log", ["", "unit = 1e-6\nunit = 2e-6\n", "unit = nan\n", "unit = garbled\n",
                                 "unit = -inf\n"])
def test_printed_refuses_a_missing_twice_or_garbled_value(log):
    with pytest.raises(MeasureError):
        bench.printed(log, ["unit"])


# unit cell and its slopes

def unit_log(reference=(1.02e-6, 0.98e-6), source=(0.99e-6, 1.01e-6), drain=(1.00006e-6, 0.99994e-6)):
    lines = ["unit = 1e-06", "switch_drop = 3.5e-03", "vss_rail_ohm = 0.3", "vss_spine_ohm = 0.05",
             "sum_rail_ohm = 0.5", "sum_spine_ohm = 0.1"]
    lines += [f"drop{size} = {1e-3 * (2 + 1 / size):.6e}" for size in (1, 2, 4, 8, 16)]
    for name, (up, down) in (("vreference", reference), ("vsource", source), ("vdrain", drain)):
        lines += [f"{name}_up = {up:.12e}", f"{name}_down = {down:.12e}"]
    return "\n".join(lines) + "\n"


def test_unit_cell_takes_central_differences(tmp_path):
    run = FakeRun(tmp_path, log=unit_log())
    cell, wiring, drops = bench.unit_cell(run)
    assert cell.current == 1e-6 and cell.switch_drop == 3.5e-3
    assert cell.reference_slope == pytest.approx(0.04e-6 / 2e-3, rel=1e-9)
    assert cell.source_slope == pytest.approx(-0.02e-6 / 2e-3, rel=1e-9)
    assert cell.drain_slope == pytest.approx(0.12e-9 / 2e-3, rel=1e-6)
    assert wiring == model.Wiring(0.3, 0.05, 0.5, 0.1)
    assert drops[16] == pytest.approx(2.0625e-3) and drops[1] == pytest.approx(3e-3)


def test_unit_cell_deck_carries_every_switch_width_and_wire_piece(tmp_path):
    run = FakeRun(tmp_path, log=unit_log())
    bench.unit_cell(run)
    extra = "\n".join(run.decks["model_unit"])
    for size in (1, 2, 4, 8, 16):
        assert f"Xswitch{size} level vdd switch{size} 0 sky130_fd_pr__nfet_01v8 L=0.15 W={0.5 * size:g} " in extra
        assert f"Fswitch{size} switch{size} 0 vprobe {size}" in extra
    assert "Rpiece_vss_rail piece_vss_rail 0 sky130_fd_pr__res_generic_m3 W=4.0 L=3.0" in extra
    assert "Rpiece_sum_spine piece_sum_spine 0 sky130_fd_pr__res_generic_m4 W=4.5 L=8.0" in extra


def test_a_missing_slope_fails(tmp_path):
    log = unit_log().replace("vsource_down", "vsource_dawn")
    with pytest.raises(MeasureError):
        bench.unit_cell(FakeRun(tmp_path, log=log))


# sigma alone from the mismatch run

INDEX = numpy.arange(64)
PATTERN = numpy.where(INDEX % 2 == 0, 1.0, -1.0)


def test_moving_the_64_cell_mean_moves_neither_sigma_nor_the_prediction(tmp_path):
    sigmas = []
    for mean in (1.0e-6, 1.05e-6):
        run = FakeRun(tmp_path, {"unit_mismatch.dat": numpy.column_stack([INDEX, mean * (1 + 0.01 * PATTERN)])})
        sigmas.append(bench.unit_sigma(run, tmp_path))
    assert sigmas[0] == pytest.approx(sigmas[1], rel=1e-12)
    assert sigmas[0] == pytest.approx(0.01 * numpy.sqrt(64 / 63), rel=1e-9)
    cell = model.UnitCell(UNIT)
    first, second = (model.Model(cell, sigma=sigma).transfer() for sigma in sigmas)
    assert numpy.array_equal(first, second)


def test_a_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.unit_sigma(FakeRun(tmp_path), tmp_path)


# output curve

def sweep_files(conductance):
    voltage = numpy.round(numpy.arange(0.7, 1.6001, 0.05), 10)
    current = 255e-6 + conductance * (voltage - 0.7)
    return {"model_sweep.dat": numpy.column_stack([voltage, current + 1e-14]),
            "model_sweep_tight.dat": numpy.column_stack([voltage, current])}


def test_output_curve_gives_a_gigaohm_leak(tmp_path):
    output, sweep = bench.output_curve(FakeRun(tmp_path, sweep_files(1e-9)), tmp_path, SUPPLY)
    assert sweep["rout_mohm"] == pytest.approx(1000, rel=1e-6)
    assert output.factor(0.7) == pytest.approx(1 - 0.5e-9 / 255.0005e-6, rel=1e-12)


def test_output_curve_refuses_a_sweep_off_the_window(tmp_path):
    files = sweep_files(1e-9)
    for table in files.values():
        table[:, 0] += 0.05
    with pytest.raises(MeasureError):
        bench.output_curve(FakeRun(tmp_path, files), tmp_path, SUPPLY)


# array currents

def array_files(pins, codes=None):
    codes = list(range(0, 241, 16)) if codes is None else codes
    files = {}
    for index, _ in enumerate(pins):
        files[f"model_codes_{index}.dat"] = numpy.column_stack([codes, 1e-6 * numpy.array(codes) + index * 1e-9])
        files[f"model_full_{index}.dat"] = numpy.array([[254, 254e-6], [255, 255e-6 + index * 1e-9]])
    return files


def test_array_currents_map_codes_and_pins(tmp_path):
    pins = [1.2, 0.7, 1.6]
    found = bench.array_currents(FakeRun(tmp_path, array_files(pins)), tmp_path, pins)
    assert sorted(found) == sorted(pins)
    assert found[0.7][255] == pytest.approx(255e-6 + 1e-9, rel=1e-12)
    assert found[1.6][32] == pytest.approx(32e-6 + 2e-9, rel=1e-12)
    assert 254 not in found[1.2]


def test_array_currents_refuse_the_wrong_codes(tmp_path):
    pins = [1.2]
    files = array_files(pins, codes=list(range(0, 241, 15)))
    with pytest.raises(MeasureError):
        bench.array_currents(FakeRun(tmp_path, files), tmp_path, pins)


# transitions

def step_files(settling):
    """127, 128, 127 with first-order settling of the given time constants, on a 0.5 ns grid."""
    time = numpy.arange(0, 6e-6 + 1e-13, 0.5e-9)
    current = numpy.full(time.size, 127e-6)
    for index, tau in enumerate(settling):
        edge = (index + 1) * 2e-6
        target = 128e-6 if index == 0 else 127e-6
        after = time >= edge
        current[after] = target - (target - current[after][0]) * numpy.exp(-(time[after] - edge) / tau)
    return {"model_step.dat": numpy.column_stack([time, current])}


def test_a_lagging_step_gives_its_charge_and_sign(tmp_path):
    charges, residue = bench.transitions(FakeRun(tmp_path, step_files([20e-9, 20e-9])), tmp_path, SUPPLY)
    # a 1 uA step that lags by tau leaves -1 uA x tau going up and +1 uA x tau going down
    assert charges[0] == pytest.approx(-20e-15, rel=1e-3)
    assert charges[1] == pytest.approx(20e-15, rel=1e-3)
    assert residue < 1e-6


@pytest.mark.parametrize("settling", [[20e-9, 200e-9], [200e-9, 20e-9]])
def test_the_slower_step_sets_the_residue_in_either_order(tmp_path, settling):
    _, residue = bench.transitions(FakeRun(tmp_path, step_files(settling)), tmp_path, SUPPLY)
    assert residue == pytest.approx(numpy.exp(-950 / 200), rel=0.01)


def test_a_short_transient_fails(tmp_path):
    files = step_files([20e-9, 20e-9])
    files["model_step.dat"] = files["model_step.dat"][:8000]
    with pytest.raises(MeasureError):
        bench.transitions(FakeRun(tmp_path, files), tmp_path, SUPPLY)


def test_line_sources_step_the_register_lines():
    lines = bench.line_sources(SUPPLY)
    # line 7 (segment 7) rises at the 127 to 128 edge; line 15 (bit of 1) falls there
    assert "Vline7 line7 0 PWL(0 0 2e-06 0 2.001e-06 1.8 4e-06 1.8 4.001e-06 0)" in lines
    assert "Vline15 line15 0 PWL(0 1.8 2e-06 1.8 2.001e-06 0 4e-06 0 4.001e-06 1.8)" in lines
    assert "Vline8 line8 0 PWL(0 0 2e-06 0 2.001e-06 0 4e-06 0 4.001e-06 0)" in lines


# agreement and the figures

@pytest.mark.parametrize("measured", [{16: 16.2e-6, 255: 255.05e-6}, {255: 255.05e-6, 16: 16.2e-6}])
def test_agreement_takes_the_worst_code_in_either_order(measured):
    error, code = bench.agreement(lambda code: code * UNIT, measured)
    assert code == 16 and error == pytest.approx(0.2, rel=1e-9)


def ideal_measured(offset=0.0):
    pins = [model.PIN_NOMINAL, model.WINDOW_LOW, SUPPLY - model.HEADROOM]
    return {pin: {code: code * UNIT + (offset if code == 255 else 0) for code in bench.AGREEMENT_CODES} for pin in pins}


def test_an_ideal_model_against_an_ideal_array():
    dac = model.Model(model.UnitCell(UNIT), sigma=0.01)
    figures, _ = bench.evaluate(dac, ideal_measured(), SUPPLY)
    assert figures["agree_lsb"] < 1e-9
    assert figures["inl_3sigma_lsb"] == pytest.approx(3 * 0.01 * numpy.sqrt(127 * 128 / 255), rel=1e-9)
    assert figures["sfdr_dbc"] == pytest.approx(68.8, abs=0.1)
    assert figures["sfdr_dbc"] <= figures["sfdr_mismatch_dbc"] and figures["sfdr_dbc"] <= figures["sfdr_nominal_dbc"]


def test_an_array_off_at_full_scale_shows_in_agreement():
    dac = model.Model(model.UnitCell(UNIT))
    figures, _ = bench.evaluate(dac, ideal_measured(-0.15e-6), SUPPLY)
    assert figures["agree_lsb"] == pytest.approx(0.15, rel=1e-9)
    assert figures["agree_code"] == 255
    assert figures["agree_high_lsb"] == pytest.approx(0.15, rel=1e-9)


def test_curves_of_a_bowed_model_read_back_in_the_datasheet_script():
    dac = model.Model(model.UnitCell(UNIT), floorplan=model.Floorplan(segment_rows=tuple(range(15)), bit_row=15),
                      linear=1e-3, sigma=0.01)
    _, curves = bench.evaluate(dac, {pin: {code: dac.predict(code, pin) for code in bench.AGREEMENT_CODES}
                                     for pin in (model.PIN_NOMINAL, model.WINDOW_LOW, SUPPLY - model.HEADROOM)}, SUPPLY)
    inl, inl_sigma, dnl, dnl_sigma = plots.read_linearity("\n".join(curves))
    assert inl[128] == pytest.approx(-0.5085, abs=1e-4)
    assert inl_sigma[128] == pytest.approx(0.01 * numpy.sqrt(128 * 127 / 255), rel=1e-5)
    assert dnl_sigma[127] == pytest.approx(model.dnl_sigma(0.01)[127], rel=1e-5)
    assert dnl.size == 255 and inl.size == 256


def test_a_pin_or_code_missing_from_the_array_fails():
    dac = model.Model(model.UnitCell(UNIT))
    measured = ideal_measured()
    del measured[model.WINDOW_LOW]
    with pytest.raises(MeasureError):
        bench.evaluate(dac, measured, SUPPLY)
    measured = ideal_measured()
    del measured[model.PIN_NOMINAL][128]
    with pytest.raises(MeasureError):
        bench.evaluate(dac, measured, SUPPLY)


def test_the_command_fails_without_its_simulation_inputs(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], cwd=tmp_path,
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "model:" in done.stderr
