"""Table axes and lookup"""

import bisect

# Input slews (20% to 80%, ns) of the kit's tables
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)

# Loads (pF) of the kit's inv_1 tables; a cell of drive X takes X times each
UNIT_LOADS_PF = (0.0005, 0.001335165, 0.003565333, 0.009520618, 0.0254232, 0.06788835, 0.1812843)

# A straight ramp crosses 20% to 80% of its swing in 0.6 of its length
RAMP_PER_SLEW = 1 / 0.6


class AxisError(ValueError):
    pass


def loads_pf(drive):
    """Return the load axis of a cell of drive X."""
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise AxisError(f"drive '{drive}' is not a whole number of at least 1")
    return tuple(round(drive * load, 9) for load in UNIT_LOADS_PF)


def check_axis(values, low, high, what):
    """Refuse an axis that is not rising or that leaves [low, high]."""
    values = list(values)
    if len(values) < 2:
        raise AxisError(f"{what} axis has {len(values)} points")
    for value in values:
        if not isinstance(value, (int, float)) or value != value:
            raise AxisError(f"{what} axis holds {value!r}, not a number")
        if value < low or value > high:
            raise AxisError(f"{what} {value:g} lies outside the table range {low:g} to {high:g}")
    for first, second in zip(values, values[1:]):
        if second <= first:
            raise AxisError(f"{what} axis does not rise at {first:g}, {second:g}")
    return values


def _bracket(axis, value, what):
    if value < axis[0] or value > axis[-1]:
        raise AxisError(f"{what} {value:g} lies outside the table range {axis[0]:g} to {axis[-1]:g}")
    upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    lower = upper - 1
    share = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, share


def lookup(table, slews, loads, slew, load):
    """Interpolate a table at (slew, load), refusing a point outside its axes."""
    if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
        raise AxisError(f"table of {len(table)} rows does not fit axes of {len(slews)} by {len(loads)}")
    i0, i1, a = _bracket(slews, slew, "slew")
    j0, j1, b = _bracket(loads, load, "load")
    low = table[i0][j0] * (1 - b) + table[i0][j1] * b
    high = table[i1][j0] * (1 - b) + table[i1][j1] * b
    return low * (1 - a) + high * a
