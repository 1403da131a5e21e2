#!/usr/bin/env python3
"""Peak pin current over the whole power-up, and the time from VDD reaching 1.7 V until full scale stays within 0.5 LSB."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, run_post, settling_time  # noqa: E402

LSB = 1e-6
SUPPLY_READY = 1.7
FINAL_WINDOW = 2e-6
# The peak is taken on the pin current averaged over 100 ns, about three time constants of the
# bench load. The nanosecond spike of the pin's charge filling the cascode's drain, which every
# exit from code 0 makes, is printed on its own.
AVERAGE_WINDOW = 100e-9


def powerup_time(time, current, supply):
    above = numpy.nonzero(supply >= SUPPLY_READY - 1e-6)[0]
    if above.size == 0:
        raise MeasureError(f"VDD never reaches {SUPPLY_READY} V")
    ready = time[above[0]]
    final = current[time >= time[-1] - FINAL_WINDOW].mean()
    if abs(final - 255 * LSB) > 2 * LSB:
        raise MeasureError(f"full scale ends at {final * 1e6:.2f} uA, not near 255 uA")
    return settling_time(time, current, ready, final, LSB / 2), final


def peak(time, current):
    """(largest current sunk over the whole run, its time), the lead of IREF before VDD included."""
    index = int(numpy.argmax(current))
    return current[index], time[index]


def averaged(time, current, window=AVERAGE_WINDOW):
    """The current averaged over the window that ends at each point, from the waveform's integral."""
    time = numpy.asarray(time, float)
    current = numpy.asarray(current, float)
    if time.size < 2 or time[-1] - time[0] < window or numpy.any(numpy.diff(time) < 0):
        raise MeasureError("the waveform is shorter than the averaging window or out of order")
    charge = numpy.concatenate([[0.0], numpy.cumsum((current[1:] + current[:-1]) / 2 * numpy.diff(time))])
    late = time >= time[0] + window
    earlier = numpy.interp(time[late] - window, time, charge)
    return time[late], (charge[late] - earlier) / window


def main(folder):
    table = read_wrdata(Path(folder) / "powerup.dat", 6)
    time, current, supply, gate = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    settle, final = powerup_time(time, current, supply)
    largest, when = peak(*averaged(time, current))
    spike, spike_at = peak(time, current)
    print(f"powerup_peak_ua = {largest * 1e6:.3f}")
    print(f"powerup_peak_at_us = {when * 1e6:.3f}")
    print(f"powerup_peak_vdd_v = {numpy.interp(when, time, supply):.3f}")
    print(f"powerup_spike_ua = {spike * 1e6:.3f}")
    print(f"powerup_spike_at_us = {spike_at * 1e6:.3f}")
    print(f"vgu_peak_v = {gate.max():.3f}")
    print(f"powerup_us = {settle * 1e6:.3f}")
    print(f"final_ua = {final * 1e6:.3f}")


if __name__ == "__main__":
    run_post(main, "powerup_post")
