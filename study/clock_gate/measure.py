"""Figures and rules of the clock gate study"""

import math
import re

from char.waves import WaveError

SPREAD_LIMIT = 0.05
PULSE_LIMIT = 1.0
SETUP_GROWTH_LIMIT = 0.05
RING_LIMIT = 2.0
FAULT_LIMIT = 4.0


def finite(*values):
    for value in values:
        if value is None or not math.isfinite(value):
            raise WaveError(f"{value} is not a finite number")


def clock_capacitance(rise_charge, fall_charge, vdd, drive):
    """C(CLK) per X in F: the mean charge of a rising and a falling edge over VDD."""
    finite(rise_charge, fall_charge, vdd)
    if rise_charge <= 0 or fall_charge <= 0:
        raise WaveError(f"CLK took {rise_charge:g} C on its rise and {fall_charge:g} C on its fall, not both positive")
    return (rise_charge + fall_charge) / 2 / vdd / drive


def pulse_ratio(peak, gated, clock):
    """GCLK's pulse width over CLK's; a pulse that misses 90% of VDD counts as width 0."""
    finite(peak, gated, clock)
    if clock <= 0:
        raise WaveError("CLK has no high pulse to compare with")
    return (gated if peak >= 0.9 else 0.0) / clock


def spread(values):
    """The greatest over the least, less one."""
    values = list(values)
    if len(values) < 2:
        raise WaveError("a spread needs two values or more")
    finite(*values)
    if min(values) <= 0:
        raise WaveError("a spread needs positive values")
    return max(values) / min(values) - 1


def pick(items, key, choose):
    """The item that choose (min or max) takes by key, refusing an empty list or a value that is not finite."""
    items = list(items)
    if not items:
        raise WaveError("there is nothing to pick from")
    for item in items:
        finite(item[key])
    return choose(items, key=lambda item: item[key])


def worst(items, key):
    """The item with the least value of key."""
    return pick(items, key, min)


def greatest(items, key):
    """The item with the greatest value of key."""
    return pick(items, key, max)


def setup_growth(x1, x4):
    """How much longer a constraint of X = 4 is than the same one of X = 1, as a share of the latter's size."""
    finite(x1, x4)
    if x1 == 0:
        raise WaveError("a constraint of 0 has no relative growth")
    return (x4 - x1) / abs(x1)


def ring_error(stepup, reference):
    """The step-up ring's period error against the reference ring, in %."""
    finite(stepup, reference)
    if stepup <= 0 or reference <= 0:
        raise WaveError(f"periods of {stepup:g} and {reference:g} are not both positive")
    return 100 * (stepup - reference) / reference


def read_figures(lines, names):
    """Figures printed as 'name = number', refusing a missing, repeated or garbled one."""
    found = {}
    for line in lines:
        match = re.match(r"^(?:stdout\s+)?(\w+)\s*=\s*(\S+)", line.strip())
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise WaveError(f"{name} is printed twice")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise WaveError(f"{name} is not a number: {match.group(2)}") from None
            finite(found[name])
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveError(f"the run printed no {', '.join(missing)}")
    return found
