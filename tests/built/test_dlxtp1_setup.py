"""dlxtp_1 setup of a falling D at tt against a separate ngspice deck"""

import math
import os
import pathlib
import re

import pytest

from char import liberty
from spice_measures import run_decks

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "dlxtp_1_tt_setup.sp"
LIBERTY = ROOT / "build" / "lib" / "rlg12t__tt_025C_1v80.lib"
GATE_INDEX, D_INDEX = 0, 1
VDD = 1.8
SWING = 0.1
PUSH_OUT = 0.1

# Try the setup 4% late and 4% early, about 12 ps either way, far beyond the
# solver's sub-picosecond scatter at the boundary. Half or twice the setup, or
# the D rising value of about 0.14 ns, lies well outside that band, so it lands
# on the wrong side.
MARGIN = 0.04
RUNS = {"reference": None, "late": 1 + MARGIN, "early": 1 - MARGIN}


@pytest.fixture(scope="module")
def setups():
    pin = liberty.parse(LIBERTY.read_text()).one("cell", "rlg12t__dlxtp_1").one("pin", "D")
    timing = [group for group in pin.find("timing") if group.attribute("timing_type") == "setup_falling"]
    assert len(timing) == 1, f"pin D has {len(timing)} setup_falling groups, not one"
    found = {}
    for name in ("rise_constraint", "fall_constraint"):
        gate_slews, d_slews, values = liberty.table(timing[0].one(name), name)
        assert (gate_slews[GATE_INDEX], d_slews[D_INDEX]) == pytest.approx((0.01, 0.5))
        found[name] = values[GATE_INDEX][D_INDEX]
    return found


def measurements(output):
    """Q's delay after D (s, None where Q never fell through half swing) and its end level (V)."""
    found = dict(re.findall(r"^(delay|q_end)[ \t]*=[ \t]*(\S*)", output, re.M))
    assert "q_end" in found, f"ngspice printed no q_end:\n{output[-2000:]}"
    values = {"delay": None}
    for name, word in found.items():
        try:
            values[name] = float(word)
        except ValueError:
            raise AssertionError(f"{name} is '{word}', not a number:\n{output[-2000:]}") from None
        assert math.isfinite(values[name]), f"{name} is {word}"
    if values["q_end"] <= SWING * VDD:
        assert values["delay"] is not None, f"Q ended at {values['q_end']:.3f} V, yet ngspice measured no fall"
    return values


@pytest.fixture(scope="module")
def runs(setups, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dlxtp_1_tt_setup")
    decks = {}

    # Run every offset at once in the kit's mode
    for name, factor in RUNS.items():
        offset = "5n" if factor is None else f"{setups['fall_constraint'] * factor * 1e3:.4f}p"
        text = DECK.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("OFFSET", offset)
        decks[name] = folder / f"{name}.sp"
        decks[name].write_text(text)
        print(f"running ngspice on {DECK.name}, GATE {offset} after D ({name})")
    return {name: measurements(output) for name, output in run_decks(decks, ROOT).items()}


def follows(run, reference):
    """Q reaches ground and its last fall is pushed out by no more than PUSH_OUT."""
    return run["q_end"] <= SWING * VDD and run["delay"] <= (1 + PUSH_OUT) * reference["delay"]


def report(name, run):
    delay = "none" if run["delay"] is None else f"{run['delay'] * 1e12:.1f} ps"
    print(f"{name}: delay {delay}, Q ends at {run['q_end']:.3f} V")


def test_edges_differ_beyond_margin(setups):
    rise, fall = setups["rise_constraint"], setups["fall_constraint"]
    print(f"setup at GATE 0.01 ns, D 0.5 ns: D falling {fall:.5f} ns, D rising {rise:.5f} ns")
    assert abs(rise - fall) > 2 * MARGIN * fall


def test_reference_falls(runs):
    report("reference", runs["reference"])
    assert runs["reference"]["q_end"] <= SWING * VDD, "Q did not fall with GATE closing 5 ns after D"


@pytest.mark.parametrize("name, passes", [("late", True), ("early", False)])
def test_setup_bounds_the_pass(name, passes, runs, setups):
    offset = setups["fall_constraint"] * RUNS[name]
    limit = (1 + PUSH_OUT) * runs["reference"]["delay"]
    report(f"{name}, offset {offset:.5f} ns (limit {limit * 1e12:.1f} ps)", runs[name])
    assert follows(runs[name], runs["reference"]) == passes, \
        f"the latch {'fails' if passes else 'passes'} with D {offset:.5f} ns ahead of GATE, " \
        f"against a Liberty setup of {setups['fall_constraint']:.5f} ns"
