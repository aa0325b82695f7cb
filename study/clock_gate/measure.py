"""Figures and rules of the clock gate study"""

import math
import re

from char.waves import WaveError

SPREAD_LIMIT = 0.05
PULSE_LIMIT = 1.0
TAU_LIMIT = 0.05
SETUP_FACTOR = 0.8
BUMP_LIMIT = 0.1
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


def time_constant(result):
    """The regeneration time constant in s of a fit job's result, refusing a missing or garbled fit."""
    try:
        tau = result["fit"]["tau"]
        points = len(result["fit"]["distances"])
    except (KeyError, TypeError):
        raise WaveError("the result holds no time-constant fit") from None
    if not isinstance(tau, (int, float)) or isinstance(tau, bool):
        raise WaveError(f"the fitted time constant {tau!r} is not a number")
    finite(tau)
    if tau <= 0:
        raise WaveError(f"the fitted time constant {tau:g} s is not positive")
    if points < 3:
        raise WaveError(f"the fit has {points} points, fewer than three")
    return float(tau)


def tau_change(x1, other):
    """How far the time constant of another drive is from that of X = 1, as a share of the latter."""
    finite(x1, other)
    if x1 <= 0 or other <= 0:
        raise WaveError(f"time constants of {x1:g} and {other:g} s are not both positive")
    return (other - x1) / x1


def tau_met(change):
    """The time-constant rule: within 5% of X = 1 on either side."""
    finite(change)
    return abs(change) <= TAU_LIMIT


def setup_ratio(ours, kit):
    """Our full-pulse setup over the kit's; the rule needs at most SETUP_FACTOR."""
    finite(ours, kit)
    if kit <= 0:
        raise WaveError(f"the kit's setup of {kit:g} s is not positive, so 0.8 times it bounds nothing")
    return ours / kit


def hold_bound(kit):
    """The greatest hold that the rule allows: the greater of zero and the kit's hold."""
    finite(kit)
    return max(0.0, kit)


def least_allowance(boundaries):
    """The least pulse allowance whose search gave the kit's cell a boundary.

    boundaries maps each allowance tried to whether every case had one."""
    if not boundaries:
        raise WaveError("no allowance was tried")
    for allowance in sorted(boundaries):
        finite(allowance)
        if boundaries[allowance]:
            return allowance
    raise WaveError(f"the kit's cell has no boundary at any allowance tried ({', '.join(f'{value:g}' for value in sorted(boundaries))})")


def kit_comparisons(points):
    """The loads at which ours is compared with the kit's, least load first.

    points holds one {load_pf, ours, kit} per load, a value of None where
    the search found no boundary. A load where the kit has none is written
    down as the kit's failure of the pulse rule, and one where ours has
    none as ours; the least load must give the kit a boundary, since the
    rule is then judged there."""
    if not points:
        raise WaveError("there is no load to compare at")
    for point in points:
        finite(point["load_pf"])
    ordered = sorted(points, key=lambda point: point["load_pf"])
    if ordered[0]["kit"] is None:
        raise WaveError(f"the kit has no boundary at the least load ({ordered[0]['load_pf']:g} pF), so nothing can be compared")
    return [{**point, "kit_failure": point["kit"] is None, "ours_failure": point["ours"] is None} for point in ordered]


def peak_after(time, wave, start):
    """The greatest value of a waveform from start on."""
    values = [value for moment, value in zip(time, wave) if moment >= start]
    if not values:
        raise WaveError(f"the waveform ends before {start:g} s")
    finite(*values)
    return max(values)


def bump_share(peak, vdd):
    """A gated GCLK's peak as a share of VDD; the rule needs under BUMP_LIMIT."""
    finite(peak, vdd)
    if vdd <= 0:
        raise WaveError(f"VDD of {vdd:g} V is not positive")
    return max(peak, 0.0) / vdd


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
