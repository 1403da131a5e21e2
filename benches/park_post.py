#!/usr/bin/env python3
"""Break-before-make of the pin's gate and the pull-up on each edge of ZERO, from the park bench's wrdata."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from driver_post import level_crossings  # noqa: E402
from measure import MeasureError, read_wrdata, run_post  # noqa: E402

# A gate counts as closed once it stands this far above its device's source. It lies below the
# threshold of nfet_01v8 at every corner, so a gate counted open passes subthreshold current only.
CLOSED = 0.3


def edges(time, zero, supply):
    """The one rising and the one falling edge of ZERO, at half the supply, rising first."""
    rising, falling = level_crossings(time, zero, supply / 2)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise MeasureError(f"ZERO must rise once and then fall once; it rises at {rising} and falls at {falling}")
    return rising[0], falling[0]


def gap(time, opening, closing, start, end):
    """Time from the last moment the opening gate opens to the first moment the closing gate closes,
    between start and end; negative when they overlap."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"too few points between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    part_time, part_opening, part_closing = time[inside], opening[inside], closing[inside]
    if part_opening[0] <= CLOSED or part_closing[0] > CLOSED:
        raise MeasureError(f"at {start * 1e9:.3f} ns the gate that opens must be closed and the other open")
    if part_opening[-1] > CLOSED or part_closing[-1] <= CLOSED:
        raise MeasureError(f"the gates have not both switched by {end * 1e9:.3f} ns")
    closes, _ = level_crossings(part_time, part_closing, CLOSED)
    _, opens = level_crossings(part_time, part_opening, CLOSED)
    return closes[0] - opens[-1]


def main(folder):
    table = read_wrdata(Path(folder) / "park_edges.dat", 14)
    time, zero, gate, pull, drain, pin, supply, current = (table[:, k] for k in (0, 1, 3, 5, 7, 9, 11, 13))
    enter, leave = edges(time, zero, supply[-1])
    # the pin's gate is measured from the lower of its two channel ends, the pull-up from CD
    pass_drive = gate - numpy.minimum(drain, pin)
    pull_drive = pull - drain
    entry = gap(time, pass_drive, pull_drive, enter, leave)
    exit_ = gap(time, pull_drive, pass_drive, leave, time[-1])
    print(f"entry_gap_ns = {entry * 1e9:.4f}")
    print(f"exit_gap_ns = {exit_ * 1e9:.4f}")
    print(f"bbm_gap_ns = {min(entry, exit_) * 1e9:.4f}")
    # current out of the pin is the source's positive branch current
    print(f"pin_sourced_ua = {max(0.0, current[time >= enter].max()) * 1e6:.4f}")


if __name__ == "__main__":
    run_post(main, "park_post")
