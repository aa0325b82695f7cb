"""Waveform measurements and boundary searches"""

import numpy


class WaveError(ValueError):
    pass


def check(time, values):
    """Return both vectors as arrays, refusing a garbled or empty waveform."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveError(f"a waveform needs equal time and value vectors of two points or more, not {time.shape} and {values.shape}")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise WaveError("a waveform holds a value that is not a finite number")
    if numpy.any(numpy.diff(time) <= 0):
        raise WaveError("a waveform's time does not rise at every point")
    return time, values


def crossings(time, values, level, direction):
    """Times at which the waveform crosses a level going up or down, interpolated."""
    time, values = check(time, values)
    if direction not in ("rise", "fall"):
        raise WaveError(f"direction {direction!r} is neither rise nor fall")
    above = values >= level
    if direction == "rise":
        found = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = numpy.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return list(time[found] + share * (time[found + 1] - time[found]))


def last_crossing(time, values, level, direction, after):
    """The last time after a moment at which the waveform crosses a level, refusing a waveform that never does."""
    moments = [moment for moment in crossings(time, values, level, direction) if moment >= after]
    if not moments:
        raise WaveError(f"the waveform does not {direction} through {level:g} V after {after:g} s")
    return moments[-1]


def value_at(time, values, moment):
    """The waveform's value at one moment inside it."""
    time, values = check(time, values)
    if not time[0] <= moment <= time[-1]:
        raise WaveError(f"{moment:g} s lies outside the waveform, {time[0]:g} to {time[-1]:g} s")
    return float(numpy.interp(moment, time, values))


def excursion(time, values, level, start, stop):
    """The greatest distance of the waveform from a level between two moments."""
    time, values = check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"the window {start:g} to {stop:g} s does not lie inside the waveform")
    inside = (time >= start) & (time <= stop)
    ends = [value_at(time, values, start), value_at(time, values, stop)]
    return float(max(numpy.abs(values[inside] - level).max(initial=0.0), *(abs(end - level) for end in ends)))


def integral(time, values, start, stop):
    """The trapezoidal integral of the waveform between two moments inside it."""
    time, values = check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"the window {start:g} to {stop:g} s does not lie inside the waveform")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(points, time, values)
    return float(numpy.sum((samples[1:] + samples[:-1]) / 2 * numpy.diff(points)))


def pulse(time, values, vdd, start, stop):
    """Peak, as a share of VDD, and width at half swing of the first high pulse between two moments.

    A pulse that has not fallen by stop has the width up to stop."""
    time, values = check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"the window {start:g} to {stop:g} s does not lie inside the waveform")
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
        raise WaveError(f"a bisection needs one step or more, not {steps}")
    if passes(failing):
        raise WaveError(f"the bracket holds no boundary: {failing:g} passes as well as {passing:g}")
    if not passes(passing):
        raise WaveError(f"the bracket holds no boundary: {passing:g} fails as well as {failing:g}")
    for _ in range(steps):
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return failing, passing
