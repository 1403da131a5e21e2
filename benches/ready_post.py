#!/usr/bin/env python3
"""READY's threshold, delay and response, the clamps and the power cell's supply current, from the ready bench's wrdata."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, run_post  # noqa: E402

# the deck's vectors, in the order of its wrdata line
VECTORS = ("vdd_rise", "ready_rise", "vdd_fall", "ready_fall", "vdd_fast", "ready_fast", "vgu_fast",
           "en_enable", "ready_enable", "iref_clamp", "vcas_clamp", "ready_awake", "awake_supply",
           "awake_leakage", "ready_asleep", "asleep_supply")

# the deck's timeline
FALL_START = 20e-6
EN_FALL = 100e-6
EN_RISE = 150e-6
WINDOW = (300e-6, 500e-6)


def crossings(time, signal, level, rising):
    """Interpolated times at which the signal passes the level, upward or downward."""
    time = numpy.asarray(time, float)
    signal = numpy.asarray(signal, float) - level
    if rising:
        found = numpy.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        found = numpy.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    share = signal[found] / (signal[found] - signal[found + 1])
    return time[found] + share * (time[found + 1] - time[found])


def first_after(times, start, what):
    later = times[times >= start]
    if later.size == 0:
        raise MeasureError(f"{what} never happens after {start * 1e6:g} us")
    return later[0]


def average(time, signal, start, end):
    """Time average of a waveform with uneven steps over start to end."""
    time = numpy.asarray(time, float)
    signal = numpy.asarray(signal, float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the window {start * 1e6:g} to {end * 1e6:g} us lies outside the waveform")
    inside = (time > start) & (time < end)
    span = numpy.concatenate([[start], time[inside], [end]])
    values = numpy.concatenate([numpy.interp([start], time, signal), signal[inside], numpy.interp([end], time, signal)])
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(span)) / (end - start))


def threshold(time, supply, ready, level):
    """(VDD at which READY first rises through the level, READY's crossings of it) on a rising supply."""
    rises = crossings(time, ready, level, True)
    if rises.size == 0:
        raise MeasureError("READY never rises on the slow supply ramp")
    if ready[-1] < level:
        raise MeasureError("READY is not high at the end of the slow supply ramp")
    edges = rises.size + crossings(time, ready, level, False).size
    return float(numpy.interp(rises[0], time, supply)), edges


def release(time, supply, ready, start):
    """VDD at which READY first falls under half of VDD after start, on a falling supply."""
    supply = numpy.asarray(supply, float)
    relative = numpy.asarray(ready, float) - supply / 2
    if numpy.interp(start, time, relative) <= 0:
        raise MeasureError("READY is not high when the supply starts to fall")
    fall = first_after(crossings(time, relative, 0.0, False), start, "READY's fall on the falling supply")
    return float(numpy.interp(fall, time, supply))


def delay(time, supply, ready, supply_level, level):
    """(time from VDD reaching supply_level to READY rising through the level, that instant)."""
    reached = crossings(time, supply, supply_level, True)
    if reached.size == 0:
        raise MeasureError(f"the fast ramp never reaches {supply_level:.3f} V")
    rises = crossings(time, ready, level, True)
    if rises.size == 0:
        raise MeasureError("READY never rises on the fast supply ramp")
    return float(rises[0] - reached[0]), float(rises[0])


def response(time, enable, ready, level, start, rising):
    """Time from EN passing the level after start to READY passing it the same way."""
    edge = first_after(crossings(time, enable, level, rising), start, "the EN edge")
    answer = first_after(crossings(time, ready, level, rising), edge, "READY's answer to EN")
    return float(answer - edge)


def figures(table):
    """Every figure of the bench, as (name, value, format) in print order."""
    if table.shape[1] != 2 * len(VECTORS):
        raise MeasureError(f"the table holds {table.shape[1]} columns, expected {2 * len(VECTORS)}")
    time = table[:, 0]
    wave = {name: table[:, 2 * index + 1] for index, name in enumerate(VECTORS)}
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the time column does not rise")
    vdd = float(wave["vdd_rise"][-1])
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"the slow ramp ends at {vdd:.3f} V, which is no supply of this IP")
    level = vdd / 2

    rise_v, edges = threshold(time, wave["vdd_rise"], wave["ready_rise"], level)
    release_v = release(time, wave["vdd_fall"], wave["ready_fall"], FALL_START)
    delay_s, ready_at = delay(time, wave["vdd_fast"], wave["ready_fast"], rise_v, level)
    vgu_v = float(numpy.interp(ready_at, time, wave["vgu_fast"]))
    fall_s = response(time, wave["en_enable"], wave["ready_enable"], level, EN_FALL, rising=False)
    wake_s = response(time, wave["en_enable"], wave["ready_enable"], level, EN_RISE, rising=True)

    start, end = WINDOW
    if average(time, wave["ready_awake"], start, end) < level:
        raise MeasureError("READY of the awake cell is low, so its supply and leakage are not those of the awake state")
    if average(time, wave["ready_asleep"], start, end) > 0.1 * vdd:
        raise MeasureError("READY of the cell with EN low is not low")
    return [
        ("ready_threshold_v", rise_v, "{:.4f}"),
        ("ready_release_v", release_v, "{:.4f}"),
        ("ready_edges", edges, "{:d}"),
        ("ready_delay_us", delay_s * 1e6, "{:.3f}"),
        ("vgu_at_ready_mv", vgu_v * 1e3, "{:.2f}"),
        ("ready_fall_ns", fall_s * 1e9, "{:.3f}"),
        ("ready_wake_us", wake_s * 1e6, "{:.3f}"),
        ("clamp_iref_mv", average(time, wave["iref_clamp"], start, end) * 1e3, "{:.2f}"),
        ("clamp_vcas_mv", average(time, wave["vcas_clamp"], start, end) * 1e3, "{:.2f}"),
        ("clamp_leakage_na", abs(average(time, wave["awake_leakage"], start, end)) * 1e9, "{:.4f}"),
        ("enabled_supply_ua", average(time, wave["awake_supply"], start, end) * 1e6, "{:.4f}"),
        ("disabled_supply_na", average(time, wave["asleep_supply"], start, end) * 1e9, "{:.4f}"),
    ]


def main(folder):
    table = read_wrdata(Path(folder) / "ready.dat", 2 * len(VECTORS))
    for name, value, form in figures(table):
        print(f"{name} = {form.format(value)}")


if __name__ == "__main__":
    run_post(main, "ready_post")
