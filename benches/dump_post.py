#!/usr/bin/env python3
"""Offset of DUMP from the summing node's level over the dump bench's sweep of dumped current."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, run_post  # noqa: E402

UA = 1e-6
# the sweep must reach from one dumped unit (code 254) to every unit (code 0)
LOWEST = 1 * UA
HIGHEST = 255 * UA


def offsets(current, dump, level):
    """(worst absolute offset, offset at the lowest current, offset at the highest) in volts."""
    current = numpy.asarray(current, float)
    if current.size < 2 or numpy.any(numpy.diff(current) <= 0):
        raise MeasureError("the dumped current must rise along the sweep")
    if current[0] > LOWEST * 1.001 or current[-1] < HIGHEST * 0.999:
        raise MeasureError(f"the sweep runs from {current[0] / UA:.3g} to {current[-1] / UA:.3g} uA, "
                           f"not over 1 to 255 uA")
    offset = numpy.asarray(dump, float) - numpy.asarray(level, float)
    return float(numpy.abs(offset).max()), float(offset[0]), float(offset[-1])


def main(folder):
    table = read_wrdata(Path(folder) / "dump_level.dat", 4)
    if not numpy.array_equal(table[:, 0], table[:, 2]):
        raise MeasureError("the two vectors are on different sweeps")
    worst, low, high = offsets(table[:, 0], table[:, 1], table[:, 3])
    print(f"dump_offset_mv = {worst * 1e3:.3f}")
    print(f"dump_offset_code254_mv = {low * 1e3:.3f}")
    print(f"dump_offset_code0_mv = {high * 1e3:.3f}")
    print(f"sum_level_v = {table[-1, 3]:.4f}")


if __name__ == "__main__":
    run_post(main, "dump_post")
