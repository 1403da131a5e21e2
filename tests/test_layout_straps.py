"""Known answers for the core layout's strap resistance."""

import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))

import shirova_core as core  # noqa: E402
from shirova_core import LayoutError  # noqa: E402


def write_kit(folder, sheet="0.1+corner_factor*0.02", tc1=0.0, side_bias="0.0+corner_factor*0.0", model_bias="0.0", via="5+corner_factor*1"):
    parameters = [f".param sw_sky130_fd_pr__res_generic_{metal}_rs = {{{sheet}}} + other*GAUSS(0,0.05,1)"
                  for metal in ("m1", "m2", "m3", "m4")]
    parameters += [f".param sw_{metal}_dw = {{{side_bias}}}" for metal in ("m1", "m2", "m3", "m4")]
    parameters += [f".param {name} = {{{via}}}" for name in ("sw_rcvia", "sw_rcvia2", "sw_rcvia3")]
    models = [".model sky130_fd_pr__res_generic_m1 r tc1 = {tc1} rsh = {rs} tref = 30"]
    models += [f".param tc1sky130_fd_pr__res_generic_{metal} = {tc1}" for metal in ("m1", "m2", "m3", "m4")]
    models += [f".param tc2sky130_fd_pr__res_generic_{metal} = 0.0" for metal in ("m1", "m2", "m3", "m4")]
    models += [f".param tc1{name} = {tc1}" for name in ("rvia", "rvia2", "rvia3")]
    models += [f".param tc2{name} = 0.0" for name in ("rvia", "rvia2", "rvia3")]
    models += [".param dummy = 1", *(f"+ {metal}_dw = {model_bias}u" for metal in ("m1", "m2", "m3", "m4"))]
    (folder / "parameters.spice").write_text("\n".join(parameters) + "\n")
    (folder / "models.spice").write_text("\n".join(models) + "\n")
    return folder / "parameters.spice", folder / "models.spice"


def read(folder, **values):
    return core.read_kit_resistance(*write_kit(folder, **values))


# sheet and via values

def test_ten_squares_of_metal4(tmp_path):
    kit = read(tmp_path)
    assert core.series_resistance(kit, [("m4", 10.0, 1.0, 1.0)]) == pytest.approx(1.2, rel=1e-9)


def test_heat_and_narrowing(tmp_path):
    # 0.05 um off each side, one per mille per kelvin from 30 C to 125 C
    kit = read(tmp_path, tc1=1e-3, side_bias="0.0+corner_factor*-5e-08", model_bias="-0.05")
    assert kit["m4"][1] == pytest.approx(0.05, abs=1e-12)
    expected = 10 * 0.12 * 1.095 / 0.9
    assert core.series_resistance(kit, [("m4", 10.0, 1.0, 1.0)]) == pytest.approx(expected, rel=1e-9)
    assert core.series_resistance(kit, [("via2", 4, 1.0)]) == pytest.approx(6 * 1.095 / 4, rel=1e-9)


def test_kit_metal4_at_the_hot_high_corner():
    folder = core.KIT_MODELS
    kit = core.read_kit_resistance(folder / "parameters_res_high.spice", folder / "models_resistors.spice")
    rise = 125 - 30
    assert kit["m4"][0] == pytest.approx(0.053 * (1 + 3.424e-3 * rise - 7.739e-7 * rise ** 2), rel=1e-6)
    assert kit["m1"][1] == pytest.approx(0.032, abs=1e-9)
    cold = core.read_kit_resistance(folder / "parameters_res_high.spice", folder / "models_resistors.spice", -40.0)
    assert cold["m4"][0] < kit["m4"][0]


def test_share_scales_a_stage(tmp_path):
    kit = read(tmp_path)
    whole = core.series_resistance(kit, [("m3", 20.0, 1.2, 1.0)])
    quarter = core.series_resistance(kit, [("m3", 20.0, 1.2, 0.25)])
    assert quarter == pytest.approx(whole / 4, rel=1e-12)


def test_via_cuts_in_a_strap_end():
    # via3: 0.2 um cuts at 0.2 um, 0.06 um border, one row fewer each way for the grid
    assert core.cuts("via3", 1.2, 4.0) == 2 * 9
    with pytest.raises(LayoutError):
        core.cuts("via3", 0.25, 4.0)


# geometry of the reference's return

def stage(sources, straps, stripe_run=1.0, top=0.0):
    return {"sources": sources, "straps": straps, "stripe_run": stripe_run, "finger_width": 8.0,
            "stripe_width": 0.23, "via1": 10, "bar_height": 4.0, "bar_run": 1.0, "via2": 10,
            "strap_width": 1.2, "top": top}


def test_nearest_straps_share_a_stripe():
    loads = core.strap_loads(stage({0.0: 1, 5.0: 2, 10.0: 1}, [0.0, 10.0]))
    assert loads == {0.0: 2.0, 10.0: 2.0}
    loads = core.strap_loads(stage({2.0: 1, 9.0: 3}, [0.0, 10.0]))
    assert loads == {0.0: 1.0, 10.0: 3.0}


def test_line_rises_by_share_times_distance(tmp_path):
    kit = read(tmp_path)
    one = core.strap_figures(kit, [stage({20.0: 4}, [20.0])], (30.0, 34.0))
    two = core.strap_figures(kit, [stage({10.0: 2, 30.0: 2}, [10.0, 30.0])], (30.0, 34.0))
    assert one["vssc_line_ohm"] == pytest.approx(0.12 * 20 / 4, rel=1e-9)
    assert two["vssc_line_ohm"] == pytest.approx(one["vssc_line_ohm"], rel=1e-9)
    assert one["reference_fingers"] == 4


def test_worst_stage_in_either_order(tmp_path):
    kit = read(tmp_path)
    short = stage({5.0: 1, 15.0: 1}, [5.0, 15.0], stripe_run=0.5, top=20.0)
    long = stage({5.0: 1, 15.0: 1}, [5.0, 15.0], stripe_run=2.0, top=10.0)
    forward = core.strap_figures(kit, [short, long], (30.0, 34.0))
    backward = core.strap_figures(kit, [long, short], (30.0, 34.0))
    alone = core.strap_figures(kit, [long, long], (30.0, 34.0))
    assert forward == backward == alone
    assert forward["reference_strap_ohm"] > core.strap_figures(kit, [short, short], (30.0, 34.0))["reference_strap_ohm"]


def test_strap_figure_by_hand(tmp_path):
    kit = read(tmp_path)
    figures = core.strap_figures(kit, [stage({5.0: 1, 15.0: 1}, [5.0, 15.0], stripe_run=2.0, top=10.0)], (30.0, 34.0))
    via3 = core.cuts("via3", 1.2, 4.0)
    expected = (0.12 * 2.0 / 0.23 * 0.5 * 0.25 + 6 / 10 * 0.5 + 0.12 * 1.0 / 4.0 * 0.5 + 6 / 10 * 0.5
                + 0.12 * 20.0 / 1.2 * 0.5 + 6 / via3 * 0.5)
    assert figures["reference_strap_ohm"] == pytest.approx(expected, rel=1e-9)
    assert figures["reference_return_ohm"] == pytest.approx(expected + 0.12 * 10 / 4, rel=1e-9)


# bad inputs

def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(LayoutError):
        core.read_kit_resistance(tmp_path / "none.spice", tmp_path / "none.spice")


def test_missing_parameter_fails(tmp_path):
    parameters, models = write_kit(tmp_path)
    parameters.write_text(parameters.read_text().replace("sw_rcvia2", "sw_other"))
    with pytest.raises(LayoutError):
        core.read_kit_resistance(parameters, models)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(LayoutError):
        read(tmp_path, sheet="0.1+corner_factor*x")
    with pytest.raises(LayoutError):
        read(tmp_path, sheet="-0.1+corner_factor*0.02")


def test_missing_temperature_coefficient_fails(tmp_path):
    parameters, models = write_kit(tmp_path)
    models.write_text(models.read_text().replace("tc2rvia3", "tc3rvia3"))
    with pytest.raises(LayoutError):
        core.read_kit_resistance(parameters, models)


def test_no_reference_source_fails(tmp_path):
    kit = read(tmp_path)
    with pytest.raises(LayoutError):
        core.strap_figures(kit, [stage({}, [5.0])], (30.0, 34.0))


def test_negative_length_fails(tmp_path):
    kit = read(tmp_path)
    with pytest.raises(LayoutError):
        core.series_resistance(kit, [("m3", -1.0, 1.2, 1.0)])


# reference devices in the extracted netlist

NETLIST = """* extracted
.subckt shirova_core VDD VSS VSSC IREF VGU
X0 VSSC VGU rd VSS sky130_fd_pr__nfet_01v8 w=8 l=6
X1 rd VGU VSSC VSS sky130_fd_pr__nfet_01v8 w=8 l=6
X2 VSSC VSSC VSSC VSS sky130_fd_pr__nfet_01v8 w=8 l=6
X3 rd VGU
+ VSSC VSS sky130_fd_pr__nfet_01v8 w=8 l=6 m=2
R4 VGU IREF sky130_fd_pr__res_generic_m4 w=1 l=1
.ends
"""


def test_reference_devices_in_a_netlist(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    assert core.reference_devices(path) == 4


def test_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST.replace("shirova_core", "other"))
    with pytest.raises(LayoutError):
        core.reference_devices(path)
    with pytest.raises(LayoutError):
        core.reference_devices(tmp_path / "none.spice")
