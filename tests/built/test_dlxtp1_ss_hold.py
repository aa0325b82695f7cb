"""dlxtp_1 hold of a falling D at ss, searched apart from the characteriser, against the committed Liberty"""

import os
import pathlib
import re
import sys

import pytest

from char import liberty
from spice_measures import MeasureError, measurements, parameters, run_decks

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "dlxtp_1_ss_hold.sp"
LIBERTY = ROOT / "lib" / "rlg12t__ss_100C_1v60.lib"
SLEWS_NS = (0.01, 0.5, 1.5)

# The two grid points (GATE slew, D slew) in ns, where the feedback's
# devices of L = 0.18 um set the boundary
POINTS = ((1.5, 0.5), (0.5, 0.01))

# Bisect the offset over 0 to 128 ps in 8 steps, to 0.5 ps, far inside the allowance
BRACKET_S = (0.0, 128e-12)
STEPS = 8

# The specification's allowance of a re-simulated Liberty value: 5% or 2 ps, whichever is greater
RELATIVE, ABSOLUTE_S = 0.05, 2e-12

# Band of the pass criterion and VDD, as tests/cases/dlxtp_1_ss_hold.sp states them
CRITERION = parameters(DECK.read_text())


def within(stated, simulated):
    """A stated value lies within the allowance of the simulated one."""
    return abs(stated - simulated) <= max(RELATIVE * abs(simulated), ABSOLUTE_S)


def deck_text(gate_slew, d_slew, offset):
    text = DECK.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return text.replace("GATE_SLEW", f"{gate_slew}n").replace("D_SLEW", f"{d_slew}n").replace("OFFSET", f"{offset:.6g}")


def stands(output):
    """Q stays within the band of VDD for the whole run."""
    vdd, band = CRITERION["vdd"], CRITERION["band"]
    return measurements(output, ["q_least"])["q_least"] >= (1 - band) * vdd


def search(folder):
    """The least standing offset at each point, every point's runs side by side, one ngspice each."""
    low = {point: BRACKET_S[0] for point in POINTS}
    high = {point: BRACKET_S[1] for point in POINTS}

    def judge(offsets, name):
        decks = {}
        for point, offset in offsets.items():
            decks[point] = folder / f"{name}_{point[0]}_{point[1]}.sp"
            decks[point].write_text(deck_text(*point, offset))
        return {point: stands(log) for point, log in run_decks(decks, ROOT).items()}

    # Check that the bracket holds a boundary at every point
    print(f"running ngspice on {DECK.name} at {len(POINTS)} grid points, the kit's mode")
    for name, offsets, expected in (("low", low, False), ("high", high, True)):
        for point, passed in judge(offsets, name).items():
            assert passed == expected, \
                f"GATE {point[0]} ns, D {point[1]} ns: Q {'stands' if passed else 'falls'} with D falling " \
                f"{offsets[point] * 1e12:.1f} ps after GATE, so the bracket holds no boundary"

    # Bisect every point in step
    for step in range(STEPS):
        middle = {point: (low[point] + high[point]) / 2 for point in POINTS}
        for point, passed in judge(middle, f"step{step}").items():
            (high if passed else low)[point] = middle[point]
    return high


@pytest.fixture(scope="module")
def stated():
    pin = liberty.parse(LIBERTY.read_text()).one("cell", "rlg12t__dlxtp_1").one("pin", "D")
    timing = [group for group in pin.find("timing") if group.attribute("timing_type") == "hold_falling"]
    assert len(timing) == 1, f"pin D has {len(timing)} hold_falling groups, not one"
    gate_slews, d_slews, values = liberty.table(timing[0].one("fall_constraint"), "fall_constraint")
    assert (gate_slews, d_slews) == (pytest.approx(SLEWS_NS), pytest.approx(SLEWS_NS))
    return {(gate, d): values[SLEWS_NS.index(gate)][SLEWS_NS.index(d)] * 1e-9 for gate, d in POINTS}


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    return search(tmp_path_factory.mktemp("dlxtp_1_ss_hold"))


@pytest.mark.parametrize("stated, simulated, inside", [
    (61.9, 59.0, True), (62.1, 59.0, False), (56.1, 59.0, True), (55.9, 59.0, False),
    (21.9, 20.0, True), (22.1, 20.0, False), (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_allowance_takes_the_greater_of_5_percent_and_2_ps(stated, simulated, inside):
    assert within(stated * 1e-12, simulated * 1e-12) == inside


@pytest.mark.parametrize("least, standing", [(1.4401, True), (1.4399, False)])
def test_q_stands_down_to_the_band_and_no_further(least, standing):
    assert stands(f"q_least = {least:.6e} at= 2.0e-09\n") == standing


@pytest.mark.parametrize("output", ["", "q_least = failed\n", "q_least = 1.5e+0x at= 2.0e-09\n"])
def test_missing_or_garbled_least_q_is_refused(output):
    with pytest.raises(MeasureError, match="q_least"):
        stands(output)


def stand_in(boundaries):
    """A stand-in for ngspice: Q stands where the deck's offset is at least its point's boundary."""
    def run(decks, cwd):
        logs = {}
        for point, deck in decks.items():
            offset = float(re.search(r"offset=(\S+)", deck.read_text())[1])
            least = 1.55 if offset >= boundaries[point] else 0.9
            logs[point] = f"q_least = {least:.6e} at= 2.0e-09\nMODE hsa\n"
        return logs
    return run


def test_search_finds_each_point_boundary_within_its_step(monkeypatch, tmp_path):
    boundaries = {POINTS[0]: 37.3e-12, POINTS[1]: 90.1e-12}
    monkeypatch.setattr(sys.modules[__name__], "run_decks", stand_in(boundaries))
    found = search(tmp_path)
    for point, boundary in boundaries.items():
        assert boundary <= found[point] <= boundary + (BRACKET_S[1] - BRACKET_S[0]) / 2 ** STEPS


@pytest.mark.parametrize("boundary", [-1e-12, 130e-12])
def test_search_without_a_boundary_in_its_bracket_fails(monkeypatch, tmp_path, boundary):
    monkeypatch.setattr(sys.modules[__name__], "run_decks", stand_in({point: boundary for point in POINTS}))
    with pytest.raises(AssertionError, match="the bracket holds no boundary"):
        search(tmp_path)


def test_deck_states_its_criterion():
    assert (CRITERION["vdd"], CRITERION["band"]) == (1.6, 0.1)


@pytest.mark.parametrize("point", POINTS)
def test_hold_of_falling_d_matches_the_liberty(point, stated, searched):
    error = (stated[point] - searched[point]) / searched[point]
    print(f"GATE {point[0]} ns, D {point[1]} ns: Liberty {stated[point] * 1e12:.1f} ps, "
          f"searched {searched[point] * 1e12:.1f} ps, error {error:+.1%}")
    assert within(stated[point], searched[point]), \
        f"the Liberty states {stated[point] * 1e12:.1f} ps, {error:+.1%} from the searched " \
        f"{searched[point] * 1e12:.1f} ps, outside 5% or 2 ps"
