#!/usr/bin/env python3
"""Spread of the unit cells' currents about their own mean, from the mismatch bench's wrdata."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, run_post  # noqa: E402

COUNT = 64
UNIT = 1e-6

# Below this the draw is all but equal, which means mismatch never came on
FLOOR_PCT = 0.05


def unit_spread(index, currents):
    """(sigma over mean in %, mean) of the unit currents, sigma taken about their mean."""
    index = numpy.asarray(index, float)
    currents = numpy.asarray(currents, float)
    if currents.size != COUNT or index.size != COUNT or numpy.any(index != numpy.arange(COUNT)):
        raise MeasureError(f"expected the currents of units 0 to {COUNT - 1} in order")
    mean = currents.mean()
    if not 0.5 * UNIT < mean < 2 * UNIT:
        raise MeasureError(f"the units carry {mean * 1e6:.4g} uA on average, not about 1 uA")
    spread = 100 * currents.std(ddof=1) / mean
    if spread < FLOOR_PCT:
        raise MeasureError(f"the units differ by only {spread:.2g} %, so mismatch is off")
    return spread, mean


def main(folder):
    table = read_wrdata(Path(folder) / "unit_mismatch.dat", 2)
    spread, mean = unit_spread(table[:, 0], table[:, 1])
    print(f"unit_sigma_pct = {spread:.4f}")
    print(f"unit_mean_ua = {mean * 1e6:.5f}")


if __name__ == "__main__":
    run_post(main, "unit_mismatch_post")
