"""inv_4 Liberty delay against a separate ngspice deck"""

import os
import pathlib
import re

import pytest

from char import liberty
from spice_measures import run_decks

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "inv_4_tt_delay.sp"
LIBERTY = ROOT / "build" / "lib" / "rlg12t__tt_025C_1v80.lib"
SLEW_INDEX, LOAD_INDEX = 2, 3
TOLERANCE = 0.02


@pytest.fixture(scope="module")
def deck_delays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv_4_tt_delay")
    text = DECK.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (folder / "deck.sp").write_text(text)
    print(f"running ngspice on {DECK.name} in the kit's mode")
    output = run_decks({"deck": folder / "deck.sp"}, ROOT)["deck"]
    found = dict(re.findall(r"^(fall_delay|rise_delay)\s*=\s*(\S+)", output, re.M))
    assert set(found) == {"fall_delay", "rise_delay"}, f"the deck measured only {sorted(found)}:\n{output[-2000:]}"
    return {"cell_fall": float(found["fall_delay"]) * 1e9, "cell_rise": float(found["rise_delay"]) * 1e9}


@pytest.fixture(scope="module")
def table_delays():
    timing = liberty.parse(LIBERTY.read_text()).one("cell", "rlg12t__inv_4").one("pin", "Y").one("timing")
    delays = {}
    for name in ("cell_rise", "cell_fall"):
        slews, loads, values = liberty.table(timing.one(name), name)
        assert slews[SLEW_INDEX] == pytest.approx(0.0531329, rel=1e-5)
        assert loads[LOAD_INDEX] == pytest.approx(0.0380825, rel=1e-5)
        delays[name] = values[SLEW_INDEX][LOAD_INDEX]
    return delays


def test_edges_differ_beyond_tolerance(deck_delays):
    # A swapped edge would pass unless rise and fall differ by more than the tolerance
    rise, fall = deck_delays["cell_rise"], deck_delays["cell_fall"]
    assert abs(rise - fall) > 4 * TOLERANCE * max(rise, fall)


@pytest.mark.parametrize("name", ["cell_rise", "cell_fall"])
def test_liberty_delay_matches_deck(name, deck_delays, table_delays):
    print(f"{name}: Liberty {table_delays[name]:.5f} ns, deck {deck_delays[name]:.5f} ns")
    assert table_delays[name] == pytest.approx(deck_delays[name], rel=TOLERANCE)
