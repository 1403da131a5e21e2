"""Measurements on ngspice's wrdata output: loop gain, settling and code errors."""

import math
import os
import sys

import numpy


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """The columns of a wrdata file as arrays; wrdata repeats the scale before every vector."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise MeasureError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, expected {columns}")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return table


def tian_loop_gain(tv, ti):
    """Loop gain from the voltage and the current injection of Tian's method (Middlebrook's combination)."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency, low-frequency gain in dB) of a loop gain.

    The gain is negative feedback when its phase starts near 0. Where the magnitude crosses 1
    more than once, the worst margin is taken.
    """
    frequency = numpy.asarray(frequency, float)
    gain = numpy.asarray(gain, complex)
    if frequency.size < 2 or frequency.size != gain.size or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("the loop gain needs at least two points at rising frequencies")
    magnitude = 20 * numpy.log10(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, which is positive feedback")
    if magnitude[0] <= 0:
        raise MeasureError(f"the loop gain starts at {magnitude[0]:.1f} dB, below unity")
    crossings = numpy.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise MeasureError("the loop gain never falls to unity in the swept range")
    margins = []
    for k in crossings:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), math.exp(log_f)))
    margin, unity = min(margins)
    return margin, unity, magnitude[0]


def settling_time(time, signal, start, final, band):
    """Time from start until the signal last leaves final +- band; zero if it never leaves."""
    time = numpy.asarray(time, float)
    signal = numpy.asarray(signal, float)
    if band <= 0 or time.size < 2 or time.size != signal.size:
        raise MeasureError("settling needs a positive band and a waveform of at least two points")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:g} s lies outside the waveform")
    after = time >= start
    outside = numpy.nonzero(after & (numpy.abs(signal - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("the signal is still outside the band at the end of the waveform")
    # interpolate where it re-enters the band
    edge = final + band if signal[last] > final else final - band
    share = (signal[last] - edge) / (signal[last] - signal[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - start


def settling_before(time, signal, start, end, final, band):
    """(time from start until the signal last enters final +- band, settled) with the waveform cut at end.

    A signal still outside the band at end gives (end - start, False).
    """
    time = numpy.asarray(time, float)
    signal = numpy.asarray(signal, float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the window {start:g} s to {end:g} s lies outside the waveform")
    inside = time < end
    cut_time = numpy.append(time[inside], end)
    cut_signal = numpy.append(signal[inside], numpy.interp(end, time, signal))
    if abs(cut_signal[-1] - final) > band:
        return end - start, False
    return settling_time(cut_time, cut_signal, start, final, band), True


def glitch(time, current, start, window, settled):
    """(peak sourced, peak sunk, charge) of a pin current from start over the window.

    The pin current is positive when sunk. The peak sourced is zero when the current never goes
    negative, and the charge is the integral of |current - settled|.
    """
    time = numpy.asarray(time, float)
    current = numpy.asarray(current, float)
    if time.size < 2 or time.size != current.size or window <= 0:
        raise MeasureError("a glitch needs a positive window and a waveform of at least two points")
    end = start + window
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the glitch window {start:g} s to {end:g} s lies outside the waveform")
    inside = (time > start) & (time < end)
    span = numpy.concatenate([[start], time[inside], [end]])
    values = numpy.concatenate([numpy.interp([start], time, current), current[inside],
                                numpy.interp([end], time, current)])
    deviation = values - settled
    first, second = deviation[:-1], deviation[1:]
    # a segment that crosses the settled value holds two triangles
    crossing = first * second < 0
    spread = numpy.where(crossing, numpy.abs(first) + numpy.abs(second), 1.0)
    area = numpy.where(crossing, (first ** 2 + second ** 2) / (2 * spread), numpy.abs(first + second) / 2)
    charge = float(numpy.sum(area * numpy.diff(span)))
    return max(0.0, -float(values.min())), max(0.0, float(values.max())), charge


def sample(time, signal, at):
    """The signal at the given times, linearly interpolated; every time must lie inside the waveform."""
    time = numpy.asarray(time, float)
    at = numpy.asarray(at, float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sampling time lies outside the waveform")
    return numpy.interp(at, time, numpy.asarray(signal, float))


def worst_error(measured, expected, unit):
    """(largest absolute error in units, its index)."""
    measured = numpy.asarray(measured, float)
    expected = numpy.asarray(expected, float)
    if measured.size == 0 or measured.size != expected.size or unit <= 0:
        raise MeasureError("the error needs equal, non-empty lists and a positive unit")
    errors = numpy.abs(measured - expected) / unit
    index = int(numpy.argmax(errors))
    return float(errors[index]), index


def run_post(main, name):
    """Run a post script's main on the bench's run folder; a measurement that fails exits non-zero."""
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
