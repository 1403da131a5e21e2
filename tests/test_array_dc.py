"""Known answers for the array bench's group spread and its VSSC rise against the layout script."""

import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import array_dc_post as post  # noqa: E402
from measure import MeasureError  # noqa: E402

WEIGHTS = numpy.array([16] * 15 + [1, 2, 4, 8])
TYPICAL = {"SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27"}
# the VSS spine at tt and 27 C: 0.046 Ohm/sq, 5.2 um long, 8 um wide less 12.5 nm off each side
SPINE_TT = 0.046 * 5.2 / (8 - 0.025)


def figures(case, environment=TYPICAL):
    return {name: float(value) for name, value in post.measure(CASES / f"{case}.dat", environment)}


# the ladder

def test_one_microampere_units_and_the_reference_rise_by_1528_microamperes_of_spine():
    # pieces 0 to 7 carry the rows below them and the reference: 16 x (15 + ... + 8) - 8 + 8 x 8 uA
    rise = post.script_rise(WEIGHTS * 1e-6, 8e-6, spine_ohm=0.01, rail_ohm=0.5)
    assert rise == pytest.approx(0.01 * 1528e-6, rel=1e-12)


def test_the_rail_pieces_do_not_reach_vssc():
    currents = WEIGHTS * 1e-6
    assert post.script_rise(currents, 8e-6, 0.01, 0.0) == pytest.approx(post.script_rise(currents, 8e-6, 0.01, 3.0))


def test_a_row_below_the_centre_lifts_vssc_and_one_above_does_not():
    # segment 13 sits in row 15, segment 14 in row 0 beside the VSS entry
    base = WEIGHTS * 1e-6
    low, high = base.copy(), base.copy()
    low[13] += 1e-6
    high[14] += 1e-6
    reference = post.script_rise(base, 8e-6, 0.01)
    assert post.script_rise(low, 8e-6, 0.01) - reference == pytest.approx(8 * 0.01 * 1e-6, rel=1e-9)
    assert post.script_rise(high, 8e-6, 0.01) == pytest.approx(reference, rel=1e-12)


# spread and agreement

def test_one_group_one_percent_low_reads_as_its_share_of_the_mean():
    per_unit = numpy.full(19, 1e-6)
    per_unit[5] = 0.99e-6
    assert post.spread_pct(per_unit) == pytest.approx(100 * 0.01 / (1 - 0.01 / 19), rel=1e-12)


def test_the_spread_does_not_depend_on_which_group_is_off():
    currents = WEIGHTS * 1e-6
    first, last = currents.copy(), currents.copy()
    first[0] *= 1.004
    last[18] *= 1.004
    index = numpy.arange(19)
    assert post.spread_pct(post.group_currents(index, first)) == pytest.approx(
        post.spread_pct(post.group_currents(index, last)), rel=1e-12)


@pytest.mark.parametrize("simulated", [1.05, 0.95])
def test_agreement_is_five_percent_either_side(simulated):
    assert post.agreement_pct(simulated * 40e-6, 40e-6) == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("simulated, scripted", [(-40e-6, 40e-6), (40e-6, -40e-6), (0.0, 40e-6)])
def test_a_rise_that_is_not_positive_is_refused(simulated, scripted):
    with pytest.raises(MeasureError):
        post.agreement_pct(simulated, scripted)


# the bench's file

def test_the_clean_case():
    printed = figures("array_dc_clean")
    # bit 15 at 1.0098 uA against 1.02 uA everywhere else
    mean = (18 * 1.02 + 1.0098) / 19
    assert printed["group_spread_pct"] == pytest.approx(100 * 0.0102 / mean, abs=1e-4)
    below = 16.32e-6 * 84 + 8 * (1.0098e-6 + 14 * 1.02e-6 + 8e-6)
    assert printed["vssc_script_mv"] == pytest.approx(SPINE_TT * below * 1e3, rel=1e-5)
    assert printed["vssc_agreement_pct"] == pytest.approx(2.0, abs=1e-3)


def test_a_hot_corner_raises_the_script_figure():
    hot = figures("array_dc_clean", {"SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "125"})["vssc_script_mv"]
    typical = figures("array_dc_clean")["vssc_script_mv"]
    # metal3's 3.424e-3 and -7.739e-7 per kelvin over 98 K
    assert hot / typical == pytest.approx(1 + 3.424e-3 * 98 - 7.739e-7 * 98 ** 2, rel=1e-5)


@pytest.mark.parametrize("case", ["array_dc_short", "array_dc_reversed", "array_dc_negative", "array_dc_garbled",
                                  "array_dc_text", "array_dc_no_reference", "array_dc_missing"])
def test_a_bad_or_missing_file_is_refused(case):
    with pytest.raises(MeasureError):
        figures(case)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_RES": "typ"}, {"SIGNOFF_RES": "nokit", "SIGNOFF_TEMP": "27"},
                                         {"SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "warm"}])
def test_a_missing_or_unknown_corner_is_refused(environment):
    with pytest.raises(MeasureError):
        figures("array_dc_clean", environment)


def test_the_script_exits_non_zero_when_it_cannot_measure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/array_dc_post.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "array_dc_post" in done.stderr
