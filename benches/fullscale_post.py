#!/usr/bin/env python3
"""Full-scale change, its resolution and output resistance from the fullscale bench's two sweeps."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, run_post  # noqa: E402

LSB = 1e-6
WINDOW_LOW = 0.7
HEADROOM = 0.2


def sweep_figures(voltage, base, tight, supply):
    """Figures of the tight sweep, with the resolution taken from its difference to the base sweep.

    A point of the base sweep is at most its difference to the tight one off, and a change is the
    difference of two points, so the resolution is twice the largest difference. A change or a
    current step below it is printed at the resolution and flagged.
    """
    voltage, base, tight = (numpy.asarray(values, float) for values in (voltage, base, tight))
    if not voltage.size == base.size == tight.size or voltage.size < 3:
        raise MeasureError("the two sweeps need the same three or more points")
    if numpy.any(numpy.diff(voltage) <= 0):
        raise MeasureError("the sweep voltage does not rise")
    ends = (WINDOW_LOW, supply - HEADROOM)
    if abs(voltage[0] - ends[0]) > 1e-6 or abs(voltage[-1] - ends[1]) > 1e-6:
        raise MeasureError(f"the sweep runs from {voltage[0]:.4f} V to {voltage[-1]:.4f} V, "
                           f"not over the window {ends[0]} V to {ends[1]:.4f} V")
    if numpy.abs(tight).min() < 100 * LSB:
        raise MeasureError("the swept current is far below full scale")

    floor = 4 * numpy.finfo(float).eps * numpy.abs(tight).max()
    resolution = max(2 * numpy.abs(tight - base).max(), floor)
    change = tight.max() - tight.min()
    step = abs(tight[-1] - tight[0])
    window = voltage[-1] - voltage[0]
    return {
        "fs_change_lsb": max(change, resolution) / LSB,
        "fs_change_below_resolution": int(change < resolution),
        "fs_resolution_lsb": resolution / LSB,
        "rout_mohm": window / max(step, resolution) / 1e6,
        "rout_is_lower_bound": int(step < resolution),
    }


def main(folder):
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    base = read_wrdata(Path(folder) / "fullscale.dat", 2)
    tight = read_wrdata(Path(folder) / "fullscale_tight.dat", 2)
    if base.shape != tight.shape or numpy.any(base[:, 0] != tight[:, 0]):
        raise MeasureError("the base and tight sweeps differ in their voltages")
    figures = sweep_figures(tight[:, 0], base[:, 1], tight[:, 1], float(supply))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post(main, "fullscale_post")
