"""Known answers for the model's own figures: INL, DNL, gradients, wiring, output curve, glitch and SFDR."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import shirova_model as model  # noqa: E402

UNIT = 1e-6
IDEAL = model.Model(model.UnitCell(UNIT))
ROW_ORDER = model.Floorplan(segment_rows=tuple(range(15)), bit_row=15)
SYMMETRIC = model.Floorplan()


def ideal_currents():
    return UNIT * numpy.arange(model.CODES)


# ideal converter

def test_an_ideal_dac_has_no_inl_or_dnl():
    currents = IDEAL.transfer()
    assert currents == pytest.approx(ideal_currents(), rel=1e-12, abs=1e-18)
    assert numpy.abs(model.inl(currents)).max() < 1e-9
    assert numpy.abs(model.dnl(currents)).max() < 1e-9


def test_an_ideal_dac_reaches_68_dbc_with_163_cycles():
    assert model.sfdr_dbc(model.sine_record(ideal_currents())) == pytest.approx(68.8, abs=0.1)
    assert model.SINE_HZ == pytest.approx(9948.7, abs=0.1)


def test_100_samples_a_period_caps_an_ideal_dac_near_55_dbc():
    codes = numpy.floor(127.5 * (1 + numpy.sin(2 * numpy.pi * numpy.arange(10000) / 100)) + 0.5).astype(int)
    assert model.sfdr_dbc(ideal_currents()[codes], cycles=100) == pytest.approx(55.0, abs=0.5)


def test_an_ideal_dac_has_the_8_bit_sinad_less_the_noise():
    record = model.sine_record(ideal_currents())
    assert model.sinad_db(record, noise_density=0) == pytest.approx(6.02 * 8 + 1.76, abs=0.2)
    # 110 pA/rtHz over 500 kHz is 78 nA against 0.29 uA of quantization noise
    quantization = 10 ** (-model.sinad_db(record, noise_density=0) / 10)
    noise = (110e-12 ** 2 * 5e5) / (127.5e-6 ** 2 / 2)
    assert model.sinad_db(record) == pytest.approx(-10 * numpy.log10(quantization + noise), abs=0.01)


def test_weights_follow_the_code():
    assert list(model.STATES @ model.WEIGHTS) == list(range(model.CODES))
    assert model.switched(127, 128) == (16, 15)
    assert model.switched(128, 127) == (15, 16)
    assert model.switched(16, 17) == (1, 0)


# gradients over the rows

def test_a_linear_gradient_in_row_order_bows_by_its_known_inl():
    # segment k in row k carries 16 (1 + a (k - 8)), the bits sit in row 15 at y = 7:
    # I(128) = 128 - 576 a and I(255) = 255 - 240 a + 15 * 7 a
    slope = 1e-3
    dac = model.Model(model.UnitCell(UNIT), floorplan=ROW_ORDER, linear=slope)
    full = 255 - 240 * slope + 105 * slope
    expected = ((128 - 576 * slope) - 128 * full / 255) / (full / 255)
    assert expected == pytest.approx(-0.5085, abs=1e-4)
    assert model.inl(dac.transfer())[128] == pytest.approx(expected, abs=1e-9)


def test_the_symmetric_order_cancels_a_linear_gradient_in_pairs():
    # the first eight segments pair about the centre row; segment 14 sits alone in row 0
    slope = 1e-3
    dac = model.Model(model.UnitCell(UNIT), floorplan=SYMMETRIC, linear=slope)
    currents = dac.transfer() / UNIT
    assert currents[128] == pytest.approx(128, abs=1e-9)
    assert currents[255] == pytest.approx(255 - 128 * slope, abs=1e-9)
    full = 255 - 128 * slope
    assert model.inl(dac.transfer())[128] == pytest.approx((128 - 128 * full / 255) / (full / 255), abs=1e-9)


def test_a_quadratic_gradient_bows_by_its_known_inl():
    # squared offsets of the segments in the symmetric order: 1 1 4 4 9 9 16 16 25 25 36 36 49 49 64
    bow = 1e-4
    dac = model.Model(model.UnitCell(UNIT), floorplan=SYMMETRIC, quadratic=bow)
    full = 255 + 16 * 344 * bow
    expected = ((128 + 16 * 60 * bow) - 128 * full / 255) / (full / 255)
    assert expected == pytest.approx(-0.1799, abs=1e-4)
    assert model.inl(dac.transfer())[128] == pytest.approx(expected, abs=1e-9)


def test_the_sign_of_a_gradient_flips_its_inl():
    up = model.Model(model.UnitCell(UNIT), floorplan=ROW_ORDER, linear=1e-3)
    down = model.Model(model.UnitCell(UNIT), floorplan=ROW_ORDER, linear=-1e-3)
    assert model.inl(up.transfer())[128] < -0.4
    assert model.inl(down.transfer())[128] > 0.4


# wiring and the unit's slopes

def test_ladder_drops_toward_the_entry():
    # two rows of 1 mA on a 1 Ohm spine and 2 Ohm rails, entry at row 0
    rails, spine = model.ladder([1e-3, 1e-3], [0, 0], 2.0, 1.0, 0)
    assert spine == pytest.approx([0, 1e-3])
    assert rails == pytest.approx([2e-3, 3e-3])
    rails, spine = model.ladder([1e-3, 1e-3], [0, 0], 2.0, 1.0, 1)
    assert spine == pytest.approx([1e-3, 0])
    rails, _ = model.ladder([-1e-3, 0], [0, 0], 2.0, 1.0, 1)
    assert rails == pytest.approx([-3e-3, 0])


def test_vssc_lift_raises_and_own_source_lowers_every_unit():
    # every row but the centre carries 16 uA, the centre 15 uA plus the reference's 8 uA
    wiring = model.Wiring(vss_rail=0.3, vss_spine=0.05)
    rows = numpy.arange(16)
    row_current = numpy.where(rows == 8, 15, 16) * UNIT
    vssc = 0.05 * sum(row_current[k:].sum() + (8 * UNIT if k <= 8 else 0) for k in range(1, 9))
    lifted = model.Model(model.UnitCell(UNIT, reference_slope=0.02e-3 / 1e-3), wiring)
    assert lifted.predict(255) == pytest.approx(255 * (UNIT + 0.02 * vssc), rel=1e-12)
    sunk = model.Model(model.UnitCell(UNIT, source_slope=-0.02), wiring)
    assert sunk.predict(255) < 255 * UNIT
    assert sunk.predict(255) == pytest.approx(255 * UNIT - 0.02 * sum(
        16 * (0.05 * sum(row_current[k:].sum() + (8 * UNIT if k <= 8 else 0) for k in range(1, row + 1))
              + 0.3 * row_current[row]) * (15 / 16 if row == 8 else 1) for row in range(16)), rel=1e-9)


def test_a_wide_switch_that_drops_less_raises_its_group():
    cell = model.UnitCell(UNIT, drain_slope=1e-9 / 1e-3, switch_drop=3e-3)
    dac = model.Model(cell, switch_drops={16: 2e-3})
    # segments 1 mV higher on the drain, 1 nA a unit; bits drop as the cell
    assert dac.predict(16) == pytest.approx(16 * (UNIT + 1e-9), rel=1e-12)
    assert dac.predict(15) == pytest.approx(15 * UNIT, rel=1e-12)


# output curve and load line

def curve(slope):
    voltage = numpy.round(numpy.arange(0.7, 1.6001, 0.05), 6)
    return model.OutputCurve(voltage, 255 * UNIT * (1 + slope * (voltage - 1.2)))


def test_output_curve_scales_every_code_by_the_pin():
    dac = model.Model(model.UnitCell(UNIT), output=curve(1e-3))
    assert dac.predict(100, 0.7) == pytest.approx(100 * UNIT * (1 - 0.5e-3), rel=1e-12)
    assert dac.predict(100, 1.6) == pytest.approx(100 * UNIT * (1 + 0.4e-3), rel=1e-12)


def test_load_line_settles_on_its_own_pin_voltage():
    slope = 1e-2
    dac = model.Model(model.UnitCell(UNIT), output=curve(slope))
    found = dac.transfer_on_load()[255]
    ideal = 255 * UNIT
    # I = I0 (1 + s (1.5 - 3k I - 1.2))
    assert found == pytest.approx(ideal * (1 + 0.3 * slope) / (1 + 3e3 * slope * ideal), rel=1e-9)


def test_a_pin_outside_the_curve_fails():
    dac = model.Model(model.UnitCell(UNIT), output=curve(1e-3))
    with pytest.raises(model.ModelError):
        dac.predict(100, 1.7)


# spread at 3 sigma

def test_inl_sigma_peaks_at_mid_scale():
    spread = model.inl_sigma(0.01)
    assert spread[0] == 0 and spread[255] == 0
    assert spread.max() == pytest.approx(0.01 * numpy.sqrt(127 * 128 / 255), rel=1e-12)
    assert 3 * spread.max() == pytest.approx(0.2395, abs=1e-4)


def test_dnl_sigma_counts_the_units_that_swap_at_a_carry():
    spread = model.dnl_sigma(0.01)
    # code 128 turns 16 units on and 15 off; code 1 turns one on
    assert spread[127] == pytest.approx(0.01 * numpy.sqrt(16 * (254 / 255) ** 2 + 15 * (256 / 255) ** 2
                                                           + 224 / 255 ** 2), rel=1e-12)
    assert spread[0] == pytest.approx(0.01 * numpy.sqrt((254 / 255) ** 2 + 254 / 255 ** 2), rel=1e-12)


def test_inl_3sigma_adds_the_spread_to_the_systematic_error():
    bowed = model.Model(model.UnitCell(UNIT), floorplan=ROW_ORDER, linear=1e-3).transfer()
    found, _ = model.inl_3sigma({"bowed": bowed}, 0.01)
    assert found == pytest.approx(numpy.max(numpy.abs(model.inl(bowed)) + 3 * model.inl_sigma(0.01)), rel=1e-12)
    assert found > 0.5085 + 0.2


@pytest.mark.parametrize("order", [("flat", "bowed"), ("bowed", "flat")])
def test_the_worst_pin_condition_is_found_in_either_order(order):
    transfers = {"flat": ideal_currents(),
                 "bowed": model.Model(model.UnitCell(UNIT), floorplan=ROW_ORDER, linear=1e-3).transfer()}
    found, name = model.inl_3sigma({key: transfers[key] for key in order}, 0.005)
    assert name == "bowed"
    found, name = model.dnl_3sigma({key: transfers[key] for key in order}, 0.005)
    assert name == "bowed"


@pytest.mark.parametrize("figures", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_picks_the_larger_value_in_either_order(figures):
    assert model.worst(figures) == (2.0, "b")


# spectra

def tone_record(harmonics):
    phase = 2 * numpy.pi * 163 * numpy.arange(16384) / 16384
    return numpy.sin(phase) + sum(level * numpy.sin(order * phase) for order, level in harmonics)


def test_a_known_harmonic_gives_its_sfdr():
    assert model.sfdr_dbc(tone_record([(3, 0.01)])) == pytest.approx(40.0, abs=1e-9)
    assert model.sfdr_dbc(tone_record([(2, 0.001)])) == pytest.approx(60.0, abs=1e-9)


@pytest.mark.parametrize("harmonics", [[(2, 0.01), (3, 0.001)], [(2, 0.001), (3, 0.01)]])
def test_the_largest_spur_sets_sfdr_in_either_order(harmonics):
    assert model.sfdr_dbc(tone_record(harmonics)) == pytest.approx(40.0, abs=1e-9)


def test_a_bowed_transfer_gives_its_second_harmonic():
    # I = code + c (code - 127.5)^2 puts c A^2 / 2 into the second harmonic of an A = 127.5 sine
    curvature = 2 / (127.5 * 100)
    codes = numpy.arange(model.CODES)
    currents = UNIT * (codes + curvature * (codes - 127.5) ** 2)
    assert model.sfdr_dbc(model.sine_record(currents)) == pytest.approx(40.0, abs=0.5)


# glitch charge

def test_glitch_charge_lands_in_its_own_period_with_its_sign():
    glitch = model.Glitch(per_unit_on=1e-13, per_unit_off=-2e-13)
    record = model.sine_record(ideal_currents(), glitch, codes=[0, 16])
    # 16 units off into code 0, 16 on into code 16, 1 us periods
    assert record[0] == pytest.approx(-16 * 2e-13 * 1e6, rel=1e-12)
    assert record[1] == pytest.approx(16 * UNIT + 16 * 1e-13 * 1e6, rel=1e-12)


def test_glitch_from_the_carry_recovers_its_charges():
    glitch = model.Glitch(per_unit_on=-3e-15, per_unit_off=1e-15)
    found = model.Glitch.from_carry(glitch.charge(127, 128), glitch.charge(128, 127))
    assert found.per_unit_on == pytest.approx(-3e-15, rel=1e-9)
    assert found.per_unit_off == pytest.approx(1e-15, rel=1e-9)


# mismatch draw

def test_the_draw_repeats_for_a_seed_and_scales_with_sigma():
    dac = model.Model(model.UnitCell(UNIT), sigma=0.01)
    assert numpy.array_equal(dac.draw(1), dac.draw(1))
    assert not numpy.array_equal(dac.draw(1), dac.draw(2))
    assert numpy.std(dac.draw(1)) == pytest.approx(0.01, rel=0.15)
    assert dac.predict(255, draw=dac.draw(1)) != pytest.approx(dac.predict(255), rel=1e-6)


def test_sigma_does_not_move_the_nominal_prediction():
    plain = model.Model(model.UnitCell(UNIT), sigma=0.0).transfer()
    spread = model.Model(model.UnitCell(UNIT), sigma=0.02).transfer()
    assert numpy.array_equal(plain, spread)


# garbled input

@pytest.mark.parametrize("currents", [
    ideal_currents()[:-1],
    numpy.where(numpy.arange(256) == 7, numpy.nan, ideal_currents()),
    ideal_currents()[::-1],
])
def test_garbled_transfers_fail(currents):
    with pytest.raises(model.ModelError):
        model.inl(currents)
    with pytest.raises(model.ModelError):
        model.sine_record(currents)


def test_garbled_records_and_inputs_fail():
    with pytest.raises(model.ModelError):
        model.sfdr_dbc(numpy.full(16384, numpy.nan))
    with pytest.raises(model.ModelError):
        model.sfdr_dbc(tone_record([]) * 0)
    with pytest.raises(model.ModelError):
        model.sfdr_dbc(tone_record([]), cycles=5000)
    with pytest.raises(model.ModelError):
        model.groups_on(256)
    with pytest.raises(model.ModelError):
        model.Model(model.UnitCell(float("nan")))
    with pytest.raises(model.ModelError):
        model.Model(model.UnitCell(UNIT), switch_drops={16: float("nan")})
    with pytest.raises(model.ModelError):
        model.OutputCurve([1.2, 0.7], [1, 1])
    with pytest.raises(model.ModelError):
        model.OutputCurve([0.8, 1.0], [1, 1])
    with pytest.raises(model.ModelError):
        model.worst({})
