"""Waveform measurements, boundary searches and the regeneration fit"""

import math

import numpy


class MeasureError(ValueError):
    pass


def _check(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError(f"a waveform needs equal time and value vectors of two points or more, not {time.shape} and {values.shape}")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise MeasureError("a waveform holds a value that is not a finite number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("a waveform's time does not rise at every point")
    return time, values


def crossings(time, values, level, direction):
    """Times at which the waveform crosses a level going up or down, interpolated."""
    time, values = _check(time, values)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r} is neither rise nor fall")
    above = values >= level
    if direction == "rise":
        found = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = numpy.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return list(time[found] + share * (time[found + 1] - time[found]))


def value_at(time, values, moment):
    """The waveform's value at one moment inside it."""
    time, values = _check(time, values)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the waveform, {time[0]:g} to {time[-1]:g} s")
    return float(numpy.interp(moment, time, values))


def pulse(time, values, vdd, start, stop):
    """Peak, as a share of VDD, and width at half swing of the first high pulse between two moments.

    A pulse that has not fallen by stop has the width up to stop."""
    time, values = _check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s does not lie inside the waveform")
    inside = (time >= start) & (time <= stop)
    peak = float(values[inside].max()) / vdd
    rises = [moment for moment in crossings(time, values, vdd / 2, "rise") if start <= moment <= stop]
    if not rises:
        return peak, 0.0
    falls = [moment for moment in crossings(time, values, vdd / 2, "fall") if rises[0] < moment <= stop]
    end = falls[0] if falls else stop
    return peak, end - rises[0]


def bisect(passes, failing, passing, steps):
    """Narrow a bracket, one side failing and the other passing, over a fixed count of steps.

    Returns the last failing and the last passing point. Either side may lie above the other."""
    if steps < 1:
        raise MeasureError(f"a bisection needs one step or more, not {steps}")
    if passes(failing):
        raise MeasureError(f"the bracket holds no boundary: {failing:g} passes as well as {passing:g}")
    if not passes(passing):
        raise MeasureError(f"the bracket holds no boundary: {passing:g} fails as well as {failing:g}")
    for _ in range(steps):
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return failing, passing


def boundaries(offsets, results):
    """Index pairs of neighbouring scan points whose results differ."""
    if len(offsets) != len(results) or len(offsets) < 2:
        raise MeasureError("a scan needs a result for each of two offsets or more")
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise MeasureError("the scan's offsets do not rise")
    return [(index, index + 1) for index in range(len(results) - 1) if results[index] != results[index + 1]]


def last_pass(offsets, results):
    """The bracket above which every scanned offset passes, as (failing, passing).

    Refuses a scan whose greatest offset fails or whose least offset passes."""
    if not results[-1]:
        raise MeasureError(f"the greatest scanned offset {offsets[-1]:g} still fails")
    if results[0]:
        raise MeasureError(f"the least scanned offset {offsets[0]:g} already passes")
    changes = boundaries(offsets, results)
    index = changes[-1][0]
    return offsets[index], offsets[index + 1]


def regeneration(distances, delays):
    """Time constant and intercept of delay = intercept - tau ln(distance), by least squares.

    distances are the offsets from the decision boundary, all positive."""
    if len(distances) != len(delays) or len(distances) < 3:
        raise MeasureError("the fit needs a delay for each of three distances or more")
    if any(not math.isfinite(value) for value in [*distances, *delays]):
        raise MeasureError("the fit holds a value that is not a finite number")
    if any(distance <= 0 for distance in distances):
        raise MeasureError("every distance from the boundary must be positive")
    logs = numpy.log(numpy.asarray(distances, dtype=float))
    if numpy.ptp(logs) < math.log(10):
        raise MeasureError("the distances span less than a decade")
    slope, intercept = numpy.polyfit(logs, numpy.asarray(delays, dtype=float), 1)
    tau = -slope
    if tau <= 0:
        raise MeasureError(f"the delay does not grow toward the boundary (slope {slope:g} s per e-fold)")
    residual = numpy.asarray(delays) - (intercept + slope * logs)
    return float(tau), float(intercept), float(numpy.abs(residual).max())
