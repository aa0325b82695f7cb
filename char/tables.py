"""Liberty tables from measurements"""

from . import deck

SETTLED = 0.02
STEPS_PER_EDGE = 10
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


class TableError(ValueError):
    pass


def worst(tables):
    """Return the elementwise greatest of equal-sized tables."""
    if not tables:
        raise TableError("no table to take the worst of")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise TableError("tables of different sizes cannot be compared")
    return [[max(table[i][j] for table in tables) for j in range(width)] for i, width in enumerate(shape)]


def internal_energy(supply, ground, vdd, leakage_w, window):
    """Energy in J of one edge: the mean of the charge drawn from VPWR and returned to VGND, times VDD,
    less leakage over the window."""
    return vdd * (-supply + ground) / 2 - leakage_w * window


def arc_tables(arc, points, slews, loads, vdd, drive, leakage_w, timing=deck.timing):
    """Return the tables and the middle point's input capacitance of one arc.

    An edge that did not settle in its window, or that took fewer than ten time
    steps, is refused, because its delay and slew would not be trustworthy.
    """
    first, second = deck.output_edges(arc["sense"])
    tables = {name: [[None] * len(loads) for _ in slews] for name in TABLES}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            point = points[i][j]
            where = f"{arc['input']} to {arc['output']} at slew {slew:g} ns, load {load:g} pF"
            window, step = timing(slew, load, drive)
            for number, edge in ((1, first), (2, second)):
                end = point[f"end{number}"]
                target = vdd if edge == "rise" else 0.0
                if abs(end - target) > SETTLED * vdd:
                    raise TableError(f"{arc['output']} {edge} of {where} ended at {end:.4g} V, not settled")
                transition = point[f"slew{number}"]
                if transition < STEPS_PER_EDGE * step:
                    raise TableError(f"{arc['output']} {edge} of {where} took {transition * 1e12:.3g} ps, "
                                     f"under {STEPS_PER_EDGE} time steps of {step * 1e12:.3g} ps")
                tables[f"cell_{edge}"][i][j] = point[f"delay{number}"] * 1e9
                tables[f"{edge}_transition"][i][j] = transition * 1e9

                # Leave out the half of the load's CV^2 that tools add per edge
                stored = 0.5 * load * 1e-12 * vdd * vdd
                drawn = internal_energy(point[f"supply{number}"], point[f"ground{number}"], vdd, leakage_w, window)
                tables[f"{edge}_power"][i][j] = (drawn - stored) * 1e12
    middle = points[len(slews) // 2][len(loads) // 2]
    capacitance = {"rise": -middle["input1"] / vdd * 1e12, "fall": middle["input2"] / vdd * 1e12}
    return tables, capacitance
