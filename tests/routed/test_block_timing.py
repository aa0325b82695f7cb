"""Block slack at tt against a hand calculation from the Liberty tables"""

import pathlib

import pytest

from char import liberty
from char.axes import lookup

ROOT = pathlib.Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "block" / "timing.rpt"
LIBERTY = ROOT / "build" / "lib" / "rlg12t__tt_025C_1v80.lib"

# Constraints of block/gated_register.sdc
PERIOD, INPUT_DELAY, OUTPUT_DELAY, OUTPUT_LOAD = 5.0, 1.0, 1.0, 0.01
WORDS = 4

# The calculation leaves out the wires and starts the driving cell at the
# table's least slew, where OpenSTA extrapolates to zero. Both shift the
# slack by under 10 ps, while a swapped edge moves it by about 40 ps.
TOLERANCE = 0.015


def other(edge):
    return "fall" if edge == "rise" else "rise"


@pytest.fixture(scope="module")
def sta():
    lines = REPORT.read_text().split("\n")
    assert lines[0].split() == ["corner", "setup_ns", "hold_ns"], f"{REPORT} has no header"
    rows = {}
    for line in lines[1:]:
        if line.strip():
            corner, setup, hold = line.split()
            rows[corner] = (float(setup), float(hold))
    assert "tt" in rows, f"{REPORT} has no tt row"
    return rows["tt"]


@pytest.fixture(scope="module")
def hand():
    library = liberty.parse(LIBERTY.read_text())
    cell = library.one("cell", "rlg12t__inv_4")
    pin_cap = float(cell.one("pin", "A").attribute("capacitance"))
    latch_cap = float(library.one("cell", "rlg12t__dlxtp_1").one("pin", "D").attribute("capacitance"))
    timing = cell.one("pin", "Y").one("timing")

    def arc(edge, slew, load):
        delay = liberty.table(timing.one(f"cell_{edge}"), f"cell_{edge}")
        transition = liberty.table(timing.one(f"{edge}_transition"), f"{edge}_transition")
        return lookup(delay[2], delay[0], delay[1], slew, load), lookup(transition[2], transition[0], transition[1], slew, load)

    # Follow each port edge through the driving inv_4, which also loads a latch's D, and the pair.
    # The latches are left out, because GATE is a port and no clock, so OpenSTA leaves their paths
    # unconstrained.
    paths = []
    for edge in ("rise", "fall"):
        port, slew = arc(edge, 0.01, WORDS * pin_cap + latch_cap)
        first, slew = arc(other(edge), slew, pin_cap)
        second, _ = arc(edge, slew, OUTPUT_LOAD)
        paths.append(port + first + second)
        print(f"block timing: port {edge} path {paths[-1]:.4f} ns")
    setup = PERIOD - OUTPUT_DELAY - INPUT_DELAY - max(paths)
    hold = INPUT_DELAY + OUTPUT_DELAY + min(paths)
    return setup, hold


def test_setup_slack_matches_the_hand_calculation(sta, hand):
    print(f"block timing: setup {sta[0]:.3f} ns from OpenSTA, {hand[0]:.3f} ns by the tables")
    assert sta[0] == pytest.approx(hand[0], abs=TOLERANCE)


def test_hold_slack_matches_the_hand_calculation(sta, hand):
    print(f"block timing: hold {sta[1]:.3f} ns from OpenSTA, {hand[1]:.3f} ns by the tables")
    assert sta[1] == pytest.approx(hand[1], abs=TOLERANCE)
