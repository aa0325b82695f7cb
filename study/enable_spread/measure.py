"""Spread, sensitivities and variance shares of the enable latch spread study"""

import math

from char.waves import WaveError
from study.clock_gate.measure import greatest, worst as least

AGREEMENT = 0.20


def finite(*values):
    for value in values:
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise WaveError(f"{value} is not a finite number")


def spread(samples):
    """Mean and sample sigma of the seeds' values, refusing a failed or missing seed."""
    samples = list(samples)
    if len(samples) < 2:
        raise WaveError("a spread needs two seeds or more")
    finite(*samples)
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    return mean, sigma


def seed_values(results, seeds):
    """The values of seeds 1 to seeds in order, from {seed: value}; a missing or failed seed fails."""
    missing = [seed for seed in range(1, seeds + 1) if seed not in results]
    if missing:
        raise WaveError(f"seeds {missing} have no result")
    failed = [seed for seed in range(1, seeds + 1) if results[seed] is None]
    if failed:
        raise WaveError(f"seeds {failed} failed")
    return [results[seed] for seed in range(1, seeds + 1)]


def sensitivity(plus, minus, shift):
    """Change of a constraint per volt of threshold offset, from a shift up and down by shift volts."""
    finite(plus, minus, shift)
    if shift <= 0:
        raise WaveError(f"a threshold shift of {shift:g} V is not positive")
    return (plus - minus) / (2 * shift)


def shares(terms):
    """Variance of each term and its share of the sum.

    terms maps a name to (sensitivity, sigma of its threshold offset); the
    result maps each name to (variance, share) and gives the root sum of
    squares of all terms."""
    if not terms:
        raise WaveError("there is no term to share the variance among")
    variances = {}
    for name, (slope, sigma) in terms.items():
        finite(slope, sigma)
        if sigma <= 0:
            raise WaveError(f"{name} has a threshold sigma of {sigma:g} V")
        variances[name] = (slope * sigma) ** 2
    total = sum(variances.values())
    if total <= 0:
        raise WaveError("no term moves the constraint")
    return {name: (value, value / total) for name, value in variances.items()}, math.sqrt(total)


def group(shared, group_of):
    """Sum the variances and shares of the terms by group, in the order the groups first appear."""
    grouped = {}
    for name, (variance, share) in shared.items():
        key = group_of(name)
        old = grouped.get(key, (0.0, 0.0))
        grouped[key] = (old[0] + variance, old[1] + share)
    return grouped


def agreement(predicted, sampled, limit=AGREEMENT):
    """The ratio of the sensitivities' root sum of squares to the seeds' sigma, and whether it lies within limit of 1."""
    finite(predicted, sampled)
    if sampled <= 0:
        raise WaveError(f"a sampled sigma of {sampled:g} has no ratio")
    ratio = predicted / sampled
    return ratio, abs(ratio - 1) <= limit

