#!/usr/bin/env python3
"""Group spread of the array bench, and its VSSC rise against the layout script's pieces."""

import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "layout"))
from measure import MeasureError, read_wrdata, run_post  # noqa: E402
import shirova_model as model  # noqa: E402
import shirova_array as layout  # noqa: E402

GROUPS = model.WEIGHTS.size
UNIT = 1e-6


def group_currents(index, currents):
    """Current per unit of every group, from its group currents in order."""
    index = numpy.asarray(index, float)
    currents = numpy.asarray(currents, float)
    if currents.size != GROUPS or index.size != GROUPS or numpy.any(index != numpy.arange(GROUPS)):
        raise MeasureError(f"expected the currents of groups 0 to {GROUPS - 1} in order")
    per_unit = currents / model.WEIGHTS
    if not numpy.all((0.5 * UNIT < per_unit) & (per_unit < 2 * UNIT)):
        raise MeasureError(f"a group carries {per_unit.min() * 1e6:.4g} to {per_unit.max() * 1e6:.4g} uA a unit, "
                           "not about 1 uA")
    return per_unit


def spread_pct(per_unit):
    """Largest less smallest current per unit, over their mean, in %."""
    return 100 * (per_unit.max() - per_unit.min()) / per_unit.mean()


def script_rise(currents, reference, spine_ohm, rail_ohm=0.0):
    """Rise of VSSC over VSS from the model's ladder: the groups' currents into their rows' rails, the
    reference's into the centre row's spine node, VSS entering at row 0."""
    plan = model.Floorplan()
    rows = plan.group_rows()
    rail_current = numpy.bincount(rows, weights=numpy.asarray(currents, float), minlength=plan.rows)
    spine_current = reference * (numpy.arange(plan.rows) == plan.centre_row)
    _, spine = model.ladder(rail_current, spine_current, rail_ohm, spine_ohm, plan.vss_entry_row)
    return spine[plan.centre_row]


def corner_pieces(environment):
    """The layout script's pieces at the run's resistor corner and temperature."""
    try:
        res, temperature = environment["SIGNOFF_RES"], float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the run's resistor corner or temperature is missing: {error}") from None
    try:
        return layout.pieces(res, temperature)
    except layout.LayoutError as error:
        raise MeasureError(str(error)) from None


def agreement_pct(simulated, scripted):
    if not scripted > 0 or not simulated > 0:
        raise MeasureError(f"VSSC rose by {simulated * 1e6:.4g} uV in the bench and {scripted * 1e6:.4g} uV "
                           "by the script; both must be positive")
    return 100 * abs(simulated / scripted - 1)


def measure(path, environment):
    """The figures of one run's wrdata file, as (name, value) pairs."""
    table = read_wrdata(path, 6)
    index, currents = table[:, 0], table[:, 1]
    rise, reference = table[:, 3], table[:, 5]
    if numpy.ptp(rise) > 0 or numpy.ptp(reference) > 0:
        raise MeasureError("the VSSC rise and the reference current must be one value each")
    per_unit = group_currents(index, currents)
    if not 0.5 * 8 * UNIT < reference[0] < 2 * 8 * UNIT:
        raise MeasureError(f"the reference pushes {reference[0] * 1e6:.4g} uA into VSSC, not about 8 uA")
    pieces = corner_pieces(environment)
    scripted = script_rise(currents, reference[0], pieces["vss_spine"], pieces["vss_rail"])
    return [("group_spread_pct", f"{spread_pct(per_unit):.4f}"), ("unit_mean_ua", f"{per_unit.mean() * 1e6:.5f}"),
            ("vssc_script_mv", f"{scripted * 1e3:.6f}"),
            ("vssc_agreement_pct", f"{agreement_pct(rise[0], scripted):.4f}")]


def main(folder):
    for name, value in measure(Path(folder) / "array_dc.dat", os.environ):
        print(f"{name} = {value}")


if __name__ == "__main__":
    run_post(main, "array_dc_post")
