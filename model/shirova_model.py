"""Shirova behavioural model, built from one unit cell, the array's floor plan and its wiring."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
import gen_array  # noqa: E402

CODES = 256
FULL_SCALE = 255
SEGMENTS = 15
SEGMENT_UNITS = 16
BIT_UNITS = (1, 2, 4, 8)
WEIGHTS = numpy.array((SEGMENT_UNITS,) * SEGMENTS + BIT_UNITS)
IREF = 8e-6
LSB = IREF / 8

# bench load and pin window
LOAD_RESISTANCE = 3e3
LOAD_RETURN = 1.5
PIN_NOMINAL = 1.2
WINDOW_LOW = 0.7
HEADROOM = 0.2

# coherent sine record
SAMPLE_RATE = 1e6
RECORD = 16384
CYCLES = 163
SINE_HZ = CYCLES * SAMPLE_RATE / RECORD

# Output noise at 10 kHz and full scale, from the noise bench at tt (110 pA/rtHz). It is taken as
# white up to SAMPLE_RATE / 2, which overstates the flicker part, and enters only the SINAD.
NOISE_DENSITY = 110e-12


class ModelError(Exception):
    pass


def groups_on(code):
    """The 19 groups that steer to SUM at this code, segments 0 to 14 first and then the bits of 1, 2, 4 and 8."""
    if not 0 <= code <= FULL_SCALE or int(code) != code:
        raise ModelError(f"code {code!r} is not an 8-bit code")
    code = int(code)
    return numpy.array([code // SEGMENT_UNITS > k for k in range(SEGMENTS)]
                       + [bool(code >> bit & 1) for bit in range(len(BIT_UNITS))])


STATES = numpy.array([groups_on(code) for code in range(CODES)])
UNIT_GROUP = numpy.repeat(numpy.arange(WEIGHTS.size), WEIGHTS)
UNITS = UNIT_GROUP.size


@dataclass
class UnitCell:
    """One unit with its switch on, from the unit-cell bench at the run's corner.

    The slopes are d(current)/d(voltage) in A/V: on the reference's source line (VSSC), on the
    unit's own source and body, and on its drain level. switch_drop is the cell's own drop in V.
    """
    current: float
    reference_slope: float = 0.0
    source_slope: float = 0.0
    drain_slope: float = 0.0
    switch_drop: float = 0.0


@dataclass
class Wiring:
    """Estimated wire pieces of the array in Ohm, one lumped rail a row and a spine between rows."""
    vss_rail: float = 0.0
    vss_spine: float = 0.0
    sum_rail: float = 0.0
    sum_spine: float = 0.0


@dataclass
class Floorplan:
    """Row of every group, and the rows where SUM and VSSC meet the spines and VSS enters."""
    segment_rows: tuple = tuple(gen_array.SEGMENT_ROWS)
    bit_row: int = gen_array.BIT_ROW
    rows: int = gen_array.ROWS
    centre_row: int = gen_array.CENTRE_ROW
    vss_entry_row: int = 0

    def group_rows(self):
        rows = numpy.array(tuple(self.segment_rows) + (self.bit_row,) * len(BIT_UNITS))
        if rows.size != WEIGHTS.size or rows.min() < 0 or rows.max() >= self.rows:
            raise ModelError(f"the floor plan places {rows.size} groups in rows {rows.min()} to {rows.max()}")
        return rows


@dataclass
class OutputCurve:
    """Full-scale current against pin voltage from a DC sweep, by which the model scales every code."""
    voltage: numpy.ndarray
    current: numpy.ndarray

    def __post_init__(self):
        self.voltage = numpy.asarray(self.voltage, float)
        self.current = numpy.asarray(self.current, float)
        if (self.voltage.size < 2 or self.voltage.size != self.current.size
                or not numpy.all(numpy.isfinite(self.current)) or numpy.any(numpy.diff(self.voltage) <= 0)):
            raise ModelError("the output curve needs two or more finite points at rising voltages")
        if not self.voltage[0] <= PIN_NOMINAL <= self.voltage[-1]:
            raise ModelError(f"the output curve does not reach {PIN_NOMINAL} V")

    def factor(self, pin):
        pin = numpy.asarray(pin, float)
        if numpy.any(pin < self.voltage[0] - 1e-9) or numpy.any(pin > self.voltage[-1] + 1e-9):
            raise ModelError(f"a pin voltage lies outside the swept {self.voltage[0]:.3f} to {self.voltage[-1]:.3f} V")
        return numpy.interp(pin, self.voltage, self.current) / numpy.interp(PIN_NOMINAL, self.voltage, self.current)


@dataclass
class Glitch:
    """Charge in C that each unit switched on and each unit switched off adds to its update period."""
    per_unit_on: float = 0.0
    per_unit_off: float = 0.0

    @classmethod
    def from_carry(cls, charge_up, charge_down):
        """From the charges of 127 to 128 (16 units on, 15 off) and of 128 to 127 (15 on, 16 off)."""
        up_on, up_off = switched(127, 128)
        down_on, down_off = switched(128, 127)
        solution = numpy.linalg.solve([[up_on, up_off], [down_on, down_off]], [charge_up, charge_down])
        return cls(float(solution[0]), float(solution[1]))

    def charge(self, before, after):
        units_on, units_off = switched(before, after)
        return self.per_unit_on * units_on + self.per_unit_off * units_off


def switched(before, after):
    """(units switched on, units switched off) from one code to the next, for codes or arrays of codes."""
    old, new = STATES[before], STATES[after]
    return (new & ~old) @ WEIGHTS, (old & ~new) @ WEIGHTS


def ladder(rail_current, spine_current, rail, spine, entry):
    """Rise of every row's rail node above the entry, with currents flowing in at the rails and spine nodes.

    Current leaves at the entry's spine node, so a spine piece carries all that flows in on its far
    side. A negative current is drawn out of the wiring (SUM feeding the switches).
    """
    inflow = numpy.asarray(rail_current, float) + numpy.asarray(spine_current, float)
    rows = inflow.size
    spine_voltage = numpy.zeros(rows)
    for row in range(entry + 1, rows):
        spine_voltage[row] = spine_voltage[row - 1] + spine * inflow[row:].sum()
    for row in range(entry - 1, -1, -1):
        spine_voltage[row] = spine_voltage[row + 1] + spine * inflow[:row + 1].sum()
    return spine_voltage + rail * numpy.asarray(rail_current, float), spine_voltage


class Model:
    def __init__(self, cell, wiring=None, floorplan=None, output=None, glitch=None, sigma=0.0,
                 linear=0.0, quadratic=0.0, switch_drops=None):
        """sigma is a unit's sigma(I)/I. linear and quadratic are gradients of a unit's current over rows,
        as fractions per row and per row squared from the centre row. switch_drops gives the drop of a
        group's switch in V by its number of units, and a group missing from it drops as the cell does."""
        if not cell.current > 0 or not math.isfinite(cell.current):
            raise ModelError(f"the unit cell carries {cell.current!r} A")
        if not 0 <= sigma < 1:
            raise ModelError(f"a unit sigma of {sigma!r} is not a fraction")
        self.cell = cell
        self.wiring = wiring or Wiring()
        self.floorplan = floorplan or Floorplan()
        self.output = output
        self.glitch = glitch or Glitch()
        self.sigma = sigma
        self.linear = linear
        self.quadratic = quadratic
        self.unit_row = self.floorplan.group_rows()[UNIT_GROUP]
        drops = switch_drops or {}
        try:
            self.switch_drop = numpy.array([drops.get(size, cell.switch_drop) for size in WEIGHTS], float)
        except TypeError:
            raise ModelError(f"switch drops {switch_drops!r} are not volts by group size") from None
        if not numpy.all(numpy.isfinite(self.switch_drop)):
            raise ModelError(f"switch drops {switch_drops!r} are not finite")

    def draw(self, seed):
        """One fixed-seed draw of every unit's relative mismatch."""
        return self.sigma * numpy.random.default_rng(seed).standard_normal(UNITS)

    def unit_currents(self, code, draw=None):
        """Current of each of the 255 units at this code, on SUM or on DUMP."""
        cell, wiring, plan = self.cell, self.wiring, self.floorplan
        rows = numpy.arange(plan.rows)
        row_offset = (self.unit_row - plan.centre_row).astype(float)

        # Every unit conducts into VSS at every code, and the reference's IREF enters at VSSC.
        row_units = numpy.bincount(self.unit_row, minlength=plan.rows)
        vss_rail, vss_spine = ladder(row_units * cell.current, IREF * (rows == plan.centre_row),
                                     wiring.vss_rail, wiring.vss_spine, plan.vss_entry_row)
        vssc = vss_spine[plan.centre_row]

        # SUM feed of the units that are on
        on = STATES[code][UNIT_GROUP]
        row_on = numpy.bincount(self.unit_row, weights=on, minlength=plan.rows)
        sum_rail, _ = ladder(-row_on * cell.current, numpy.zeros(plan.rows), wiring.sum_rail, wiring.sum_spine,
                             plan.centre_row)

        # A wide switch drops less than the cell's narrow one at the same current density.
        extra_drop = self.switch_drop - cell.switch_drop

        relative = self.linear * row_offset + self.quadratic * row_offset ** 2
        if draw is not None:
            relative = relative + numpy.asarray(draw, float)
        drain = numpy.where(on, sum_rail[self.unit_row], 0.0) - extra_drop[UNIT_GROUP]
        return (cell.current * (1 + relative) + cell.reference_slope * vssc
                + cell.source_slope * vss_rail[self.unit_row] + cell.drain_slope * drain)

    def predict(self, code, pin=PIN_NOMINAL, draw=None):
        """Current sunk from IOUT at this code with the pin held at `pin`."""
        if code == 0:
            return 0.0
        total = self.unit_currents(code, draw)[STATES[code][UNIT_GROUP]].sum()
        return float(total * (self.output.factor(pin) if self.output is not None else 1.0))

    def transfer(self, pin=PIN_NOMINAL, draw=None):
        """Currents of codes 0 to 255 with the pin held at `pin`."""
        return numpy.array([self.predict(code, pin, draw) for code in range(CODES)])

    def transfer_on_load(self, draw=None):
        """Currents of codes 0 to 255 into the bench load, each at its own pin voltage."""
        currents = self.transfer(PIN_NOMINAL, draw)
        if self.output is None:
            return currents
        for _ in range(3):
            pins = LOAD_RETURN - LOAD_RESISTANCE * currents
            currents = numpy.array([self.predict(code, pin, draw) for code, pin in zip(range(CODES), pins)])
        return currents

    def window(self, supply):
        """Transfers at the pin conditions over which linearity is judged, by name."""
        return {
            "0.7 V": self.transfer(WINDOW_LOW),
            "1.2 V": self.transfer(PIN_NOMINAL),
            "VDD - 0.2 V": self.transfer(supply - HEADROOM),
            "load line": self.transfer_on_load(),
        }


def checked(currents):
    currents = numpy.asarray(currents, float)
    if currents.shape != (CODES,) or not numpy.all(numpy.isfinite(currents)):
        raise ModelError(f"expected {CODES} finite currents, got shape {currents.shape}")
    if not currents[FULL_SCALE] > currents[0]:
        raise ModelError("full scale does not exceed code 0")
    return currents


def inl(currents):
    """Endpoint INL of every code in LSB of the line from code 0 to code 255."""
    currents = checked(currents)
    step = (currents[FULL_SCALE] - currents[0]) / FULL_SCALE
    return (currents - currents[0] - step * numpy.arange(CODES)) / step


def dnl(currents):
    """DNL of codes 1 to 255 in LSB of the endpoint line."""
    currents = checked(currents)
    step = (currents[FULL_SCALE] - currents[0]) / FULL_SCALE
    return numpy.diff(currents) / step - 1


def inl_sigma(sigma):
    """Sigma of each code's endpoint INL in LSB, for independent units of relative sigma."""
    units = STATES @ WEIGHTS
    return sigma * numpy.sqrt(units * (UNITS - units) / UNITS)


def dnl_sigma(sigma):
    """Sigma of the DNL of codes 1 to 255 in LSB, with the units switched on and off counted apart."""
    units_on, units_off = switched(numpy.arange(CODES - 1), numpy.arange(1, CODES))
    rest = UNITS - units_on - units_off
    variance = units_on * (1 - 1 / UNITS) ** 2 + units_off * (1 + 1 / UNITS) ** 2 + rest / UNITS ** 2
    return sigma * numpy.sqrt(variance)


def worst(figures):
    """(largest value, its name) of a {name: value} dict."""
    if not figures:
        raise ModelError("nothing to take the worst of")
    name = max(figures, key=lambda key: figures[key])
    return figures[name], name


def inl_3sigma(transfers, sigma):
    """(worst |INL| plus 3 sigma over codes and pin conditions in LSB, that condition)."""
    spread = 3 * inl_sigma(sigma)
    return worst({name: float(numpy.max(numpy.abs(inl(currents)) + spread)) for name, currents in transfers.items()})


def dnl_3sigma(transfers, sigma):
    spread = 3 * dnl_sigma(sigma)
    return worst({name: float(numpy.max(numpy.abs(dnl(currents)) + spread)) for name, currents in transfers.items()})


def sine_codes(cycles=CYCLES, length=RECORD):
    """Quantized full-scale sine, coherently sampled."""
    phase = 2 * numpy.pi * cycles * numpy.arange(length) / length
    return numpy.floor(FULL_SCALE / 2 * (1 + numpy.sin(phase)) + 0.5).astype(int)


def sine_record(currents, glitch=None, codes=None):
    """Average current of every update period, the code's static current plus its transition's charge."""
    currents = checked(currents)
    codes = sine_codes() if codes is None else numpy.asarray(codes)
    record = currents[codes]
    if glitch is not None:
        # the record repeats, so the first sample follows the last
        units_on, units_off = switched(numpy.roll(codes, 1), codes)
        record = record + (glitch.per_unit_on * units_on + glitch.per_unit_off * units_off) * SAMPLE_RATE
    return record


def spectrum(record, cycles):
    record = numpy.asarray(record, float)
    if record.ndim != 1 or record.size < 4 * cycles or not numpy.all(numpy.isfinite(record)):
        raise ModelError("the record must be finite and hold at least four samples a cycle")
    power = numpy.abs(numpy.fft.rfft(record)) ** 2
    power[0] = 0.0
    return power


def sfdr_dbc(record, cycles=CYCLES):
    """Fundamental over the largest other bin of a coherently sampled record, in dB."""
    power = spectrum(record, cycles)
    fundamental = power[cycles]
    power[cycles] = 0.0
    if not fundamental > 0 or fundamental < power.max():
        raise ModelError(f"bin {cycles} is not the largest tone of the record")
    return float(10 * numpy.log10(fundamental / power.max()))


def sinad_db(record, cycles=CYCLES, noise_density=NOISE_DENSITY):
    """Fundamental over everything else, with white noise of `noise_density` A/rtHz up to half the rate."""
    power = spectrum(record, cycles)
    scale = 2 / numpy.asarray(record).size ** 2
    fundamental = power[cycles] * scale
    power[cycles] = 0.0
    rest = power.sum() * scale + noise_density ** 2 * SAMPLE_RATE / 2
    return float(10 * numpy.log10(fundamental / rest))
