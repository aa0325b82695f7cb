"""Scans and the regeneration fit of the feedback length study"""

import math

import numpy

from char.waves import WaveError as MeasureError, bisect, crossings, pulse, value_at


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
