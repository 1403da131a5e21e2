#!/usr/bin/env python3
"""Crossing point of ON and OFF on each edge of IN, and its delay, from the driver bench's wrdata."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, run_post  # noqa: E402

# a crossing further than this from its edge of IN belongs to no edge
WINDOW = 10e-9


def level_crossings(time, signal, level):
    """(rising, falling) times at which a signal passes level, linearly interpolated."""
    above = signal > level
    found = {True: [], False: []}
    for k in numpy.nonzero(above[1:] != above[:-1])[0]:
        share = (level - signal[k]) / (signal[k + 1] - signal[k])
        found[bool(above[k + 1])].append(time[k] + share * (time[k + 1] - time[k]))
    return found[True], found[False]


def input_edges(time, line, supply):
    """The one rising and the one falling edge of IN, at half the supply."""
    rising, falling = level_crossings(time, line, supply / 2)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise MeasureError(f"IN must rise once and then fall once; it rises at {rising} and falls at {falling}")
    return rising[0], falling[0]


def crossing(time, on, off, start):
    """(time, voltage) where ON and OFF first meet after start, within the window."""
    inside = (time >= start) & (time <= start + WINDOW)
    index = numpy.nonzero(inside)[0]
    if index.size < 2:
        raise MeasureError(f"too few points after the edge at {start * 1e9:.3f} ns")
    difference = on[index] - off[index]
    turns = numpy.nonzero(numpy.sign(difference[1:]) != numpy.sign(difference[:-1]))[0]
    if turns.size == 0:
        raise MeasureError(f"ON and OFF do not cross within {WINDOW * 1e9:.0f} ns of the edge at {start * 1e9:.3f} ns")
    k = index[turns[0]]
    share = (on[k] - off[k]) / ((on[k] - off[k]) - (on[k + 1] - off[k + 1]))
    return time[k] + share * (time[k + 1] - time[k]), on[k] + share * (on[k + 1] - on[k])


def edges(time, line, on, off, supply):
    """{"rise": (delay, voltage), "fall": (delay, voltage)} of the crossing on each edge of IN."""
    if supply <= 0:
        raise MeasureError(f"the supply is {supply} V")
    found = {}
    for name, start in zip(("rise", "fall"), input_edges(time, line, supply)):
        at, voltage = crossing(time, on, off, start)
        found[name] = (at - start, voltage)
    return found


def main(folder):
    table = read_wrdata(Path(folder) / "driver_edge.dat", 8)
    time, line, on, off, supply = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    rise, fall = input_edges(time, line, supply[-1])
    if not (on[time < rise][-1] < supply[-1] / 2 < off[time < rise][-1]):
        raise MeasureError("before IN rises, ON must be low and OFF high")
    found = edges(time, line, on, off, supply[-1])
    for name, (delay, voltage) in found.items():
        print(f"crossing_{name}_v = {voltage:.4f}")
        print(f"delay_{name}_ns = {delay * 1e9:.4f}")
    lowest = min(voltage for _, voltage in found.values())
    print(f"crossing_v = {lowest:.4f}")
    print(f"crossing_pct = {100 * lowest / supply[-1]:.3f}")


if __name__ == "__main__":
    run_post(main, "driver_post")
