"""Extracted clock gates: pulses, gating and late enable edges at ss and ff"""

import os
import pathlib

import pytest

from spice_measures import measurements, parameters, run_decks

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "dlclkp_transient.sp"
CORNERS = {"ss": ("1.60", "100"), "ff": ("1.95", "-40")}
CELLS = {"rlg12t__dlclkp_1": 1, "rlg12t__dlclkp_4": 4}
RUNS = [(cell, corner) for cell in CELLS for corner in CORNERS]

# Band of the pass criterion, as tests/cases/dlclkp_transient.sp states it
CRITERION = parameters(DECK.read_text())


def deck_text(cell, corner):
    """The deck with its cell, drive, corner, VDD and temperature filled in."""
    vdd, temperature = CORNERS[corner]
    text = DECK.read_text()
    for name, value in (("$PDK_ROOT", os.environ["PDK_ROOT"]), ("$CORNER", corner), ("$VDD", vdd),
                        ("$TEMPERATURE", temperature), ("$CELL", cell), ("$DRIVE", str(CELLS[cell]))):
        text = text.replace(name, value)
    return text


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dlclkp_transient")
    decks = {}
    for cell, corner in RUNS:
        decks[cell, corner] = folder / f"{cell}_{corner}.sp"
        decks[cell, corner].write_text(deck_text(cell, corner))
        print(f"running ngspice on {DECK.name} for {cell} at {corner}")
    return run_decks(decks, ROOT)


def report(cell, corner, name, value, unit):
    scale = {"ps": 1e12, "V": 1}[unit]
    print(f"{cell} {corner}: {name} = {value * scale:.3f} {unit}")


@pytest.mark.parametrize("cell, corner", RUNS)
def test_pulses_are_whole(cell, corner, outputs):
    found = measurements(outputs[cell, corner], ["clk_high", "pulse_first", "pulse_cut", "pulse_after",
                                                 "clk_to_gclk"])
    for name, value in found.items():
        report(cell, corner, name, value, "ps")
    for name in ("pulse_first", "pulse_cut", "pulse_after"):
        assert found[name] >= found["clk_high"], \
            f"{name} is {found[name] * 1e12:.1f} ps, under the CLK high phase of {found['clk_high'] * 1e12:.1f} ps"
    assert found["clk_to_gclk"] > 0, "GCLK rose before CLK"


@pytest.mark.parametrize("cell, corner", RUNS)
def test_gated_cycles_stay_low(cell, corner, outputs):
    found = measurements(outputs[cell, corner], ["gated_max", "late_rise_max", "gated_after_max"])
    for name, value in found.items():
        report(cell, corner, name, value, "V")
    band = CRITERION["band"] * float(CORNERS[corner][0])
    for name, value in found.items():
        assert value < band, f"{name} is {value:.3f} V, not under {band:.3f} V"


def test_deck_states_band_and_leaves_nothing_unfilled():
    assert CRITERION["band"] == 0.1
    # Leave only the mode that the deck prints for ngspice to fill
    assert "$" not in deck_text("rlg12t__dlclkp_4", "ss").replace('echo "MODE $ngbehavior"', "")
