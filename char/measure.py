"""Reading ngspice's measurements"""

import math
import re

from . import deck, spice


class MeasureError(RuntimeError):
    pass


def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{what} is '{word}', not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {word}")
    return value


def _errors(log):
    return [line.strip() for line in log.splitlines() if re.search(r"error|failed|could not|not found", line, re.I)]


def read(log, arc_count, state_count, slew_count, load_count):
    """Return {"leakage": [A], "arcs": [[[{quantity: value}]]]} from ngspice's output, refusing a gap."""
    errors = _errors(log)
    hint = f"; ngspice said: {' | '.join(errors[:3])}" if errors else ""
    if "DONE" not in log.split():
        raise MeasureError(f"ngspice stopped before the last measurement{hint}")
    # Refuse a run whose models were read without the kit's compatibility mode
    try:
        spice.logged_mode(log)
    except spice.SpiceError as error:
        raise MeasureError(f"{error}{hint}") from None
    leakage = [None] * state_count
    points = [[[None] * load_count for _ in range(slew_count)] for _ in range(arc_count)]
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("LEAKAGE", "ARC"):
            continue
        if words[0] == "LEAKAGE":
            if len(words) != 3:
                raise MeasureError(f"leakage line '{line.strip()}' is garbled{hint}")
            number = int(_number(words[1], "leakage state"))
            if not 0 <= number < state_count:
                raise MeasureError(f"leakage state {number} is not one of {state_count}")
            leakage[number] = _number(words[2], f"leakage of state {number}")
            continue
        if len(words) < 4:
            raise MeasureError(f"arc line '{line.strip()}' is garbled{hint}")
        arc, i, j = (int(_number(word, "arc index")) for word in words[1:4])
        if not (0 <= arc < arc_count and 0 <= i < slew_count and 0 <= j < load_count):
            raise MeasureError(f"arc line '{line.strip()}' names a point outside the tables")
        where = f"arc {arc} at slew {i}, load {j}"
        values = {}
        for word in words[4:]:
            name, equals, value = word.partition("=")
            if not equals or name not in deck.QUANTITIES:
                raise MeasureError(f"{where} printed '{word}', which is no measurement")
            if value == "":
                raise MeasureError(f"{name} of {where} is missing, so its measurement failed{hint}")
            values[name] = _number(value, f"{name} of {where}")
        for name in deck.QUANTITIES:
            if name not in values:
                raise MeasureError(f"{name} of {where} is missing, so its measurement failed{hint}")
        points[arc][i][j] = values
    for number, value in enumerate(leakage):
        if value is None:
            raise MeasureError(f"leakage of state {number} is missing{hint}")
    for arc in range(arc_count):
        for i in range(slew_count):
            for j in range(load_count):
                if points[arc][i][j] is None:
                    raise MeasureError(f"arc {arc} has no measurement at slew {i}, load {j}{hint}")
    return {"leakage": leakage, "arcs": points}
