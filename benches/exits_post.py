#!/usr/bin/env python3
"""Settling, sampled error and glitches of every step into and out of code 0 in the exits bench's wrdata."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, glitch, read_wrdata, run_post, sample, settling_time  # noqa: E402
from sequences import SAMPLE_BEFORE, SEQUENCES, changes, edge  # noqa: E402

LSB = 1e-6
FINAL_WINDOW = 100e-9
# Glitch charge is the integral of |pin current - settled current| over this window from the clock
# edge, so it holds the register delay's share of the step as well as the spike.
GLITCH_WINDOW = 100e-9


def settled_current(time, current, index):
    end = edge(index + 1) - SAMPLE_BEFORE
    window = (time >= end - FINAL_WINDOW) & (time <= end)
    if window.sum() < 5:
        raise MeasureError(f"too few points before the sample of code number {index}")
    return current[window].mean(), end


def exits(time, current, sequence):
    """(code, settling from the edge, error at the sampling point in LSB) for each step out of code 0."""
    found = []
    for index, before, code in changes(sequence):
        if before != 0:
            continue
        final, end = settled_current(time, current, index)
        part = time <= end
        settle = settling_time(time[part], current[part], edge(index), final, LSB / 2)
        error = abs(sample(time, current, [end])[0] - code * LSB) / LSB
        found.append((code, settle, error))
    if not found:
        raise MeasureError("the sequence has no exit from code 0")
    return found


def glitches(time, current, sequence):
    """(name, peak sourced, peak sunk, charge) for each step into and out of code 0."""
    found = []
    for index, before, code in changes(sequence):
        if before and code:
            continue
        final, _ = settled_current(time, current, index)
        name = f"exit_to_{code:03d}" if code else f"entry_from_{before:03d}"
        found.append((name, *glitch(time, current, edge(index), GLITCH_WINDOW, final)))
    if not any(name.startswith("entry") for name, *_ in found) or not any(name.startswith("exit") for name, *_ in found):
        raise MeasureError("the sequence needs steps both into and out of code 0")
    return found


def main(folder):
    table = read_wrdata(Path(folder) / "exits.dat", 2)
    time, current = table[:, 0], table[:, 1]
    sequence = SEQUENCES["exits"]
    for code, settle, error in exits(time, current, sequence):
        print(f"exit_to_{code:03d}_settle_ns = {settle * 1e9:.2f}")
        print(f"exit_to_{code:03d}_error_lsb = {error:.4f}")
    for name, sourced, sunk, charge in glitches(time, current, sequence):
        print(f"{name}_peak_sourced_ua = {sourced * 1e6:.2f}")
        print(f"{name}_peak_sunk_ua = {sunk * 1e6:.2f}")
        print(f"{name}_glitch_pc = {charge * 1e12:.4f}")


if __name__ == "__main__":
    run_post(main, "exits_post")
