#!/usr/bin/env python3
"""Wake-up time and the current sourced on entering power-down, from the powerdown bench's wrdata."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, glitch, read_wrdata, run_post, settling_time  # noqa: E402

LSB = 1e-6
FULL_SCALE = 255 * LSB
FINAL_WINDOW = 1e-6
ENTRY_WINDOW = 2e-6


def crossings(time, signal, level):
    """(rising, falling) times at which a signal crosses level, linearly interpolated."""
    above = signal > level
    found = {True: [], False: []}
    for k in numpy.nonzero(above[1:] != above[:-1])[0]:
        share = (level - signal[k]) / (signal[k + 1] - signal[k])
        found[bool(above[k + 1])].append(time[k] + share * (time[k + 1] - time[k]))
    return found[True], found[False]


def enable_edges(time, enable, supply):
    """The one rising and the one falling edge of EN, at half the final supply."""
    rising, falling = crossings(time, enable, supply[-1] / 2)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise MeasureError(f"EN must rise once and then fall once; it rises at {rising} and falls at {falling}")
    return rising[0], falling[0]


def wakeup(time, current, wake, sleep):
    """(time from EN rising until the pin stays within 0.5 LSB of full scale, full scale) before EN falls."""
    window = (time >= sleep - FINAL_WINDOW) & (time < sleep)
    if window.sum() < 5:
        raise MeasureError("too few points before EN falls")
    final = current[window].mean()
    if abs(final - FULL_SCALE) > 2 * LSB:
        raise MeasureError(f"full scale before power-down is {final * 1e6:.2f} uA, not near 255 uA")
    if numpy.ptp(current[window]) > LSB:
        raise MeasureError("the pin has not settled in the microsecond before EN falls")
    part = time < sleep
    return settling_time(time[part], current[part], wake, final, LSB / 2), final


def main(folder):
    table = read_wrdata(Path(folder) / "powerdown.dat", 6)
    time, current, enable, supply = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    wake, sleep = enable_edges(time, enable, supply)
    settle, final = wakeup(time, current, wake, sleep)
    if time[-1] < sleep + ENTRY_WINDOW:
        raise MeasureError("the run ends before the power-down window does")
    sourced, sunk, _ = glitch(time, current, sleep, ENTRY_WINDOW, 0.0)
    print(f"wakeup_us = {settle * 1e6:.3f}")
    print(f"awake_fullscale_ua = {final * 1e6:.3f}")
    print(f"pd_entry_sourced_ua = {sourced * 1e6:.3f}")
    print(f"pd_entry_sunk_ua = {sunk * 1e6:.3f}")
    print(f"pd_residual_na = {abs(current[-1]) * 1e9:.3f}")


if __name__ == "__main__":
    run_post(main, "powerdown_post")
