"""dlxtp_1 transparency, hold and write at ss and ff"""

import os
import pathlib

import pytest

from spice_measures import measurements, parameters, run_decks

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "dlxtp_1_transient.sp"
CORNERS = {"ss": ("1.60", "100"), "ff": ("1.95", "-40")}


# Band and margin of the pass criterion, as tests/cases/dlxtp_1_transient.sp states them
CRITERION = parameters(DECK.read_text())


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dlxtp_1_transient")
    decks = {}
    for corner, (vdd, temperature) in CORNERS.items():
        text = DECK.read_text()
        for name, value in (("$PDK_ROOT", os.environ["PDK_ROOT"]), ("$CORNER", corner), ("$VDD", vdd),
                            ("$TEMPERATURE", temperature)):
            text = text.replace(name, value)
        decks[corner] = folder / f"{corner}.sp"
        decks[corner].write_text(text)
        print(f"running ngspice on {DECK.name} at {corner}, {vdd} V and {temperature} C")
    return run_decks(decks, ROOT)


def limits(corner):
    vdd = float(CORNERS[corner][0])
    return vdd, CRITERION["band"] * vdd


def report(corner, name, value, unit):
    scale = {"ps": 1e12, "V": 1}[unit]
    print(f"{corner}: {name} = {value * scale:.3f} {unit}")


@pytest.mark.parametrize("corner", CORNERS)
def test_open_latch_passes_d_to_q(corner, outputs):
    found = measurements(outputs[corner], ["pass_rise_delay", "pass_fall_delay", "pass_high_q", "pass_low_q"])
    for name in ("pass_rise_delay", "pass_fall_delay"):
        report(corner, name, found[name], "ps")
    for name in ("pass_high_q", "pass_low_q"):
        report(corner, name, found[name], "V")
    vdd, band = limits(corner)
    for name in ("pass_rise_delay", "pass_fall_delay"):
        assert found[name] > 0, f"{name} is {found[name]:g} s, so Q moved before D"
    assert found["pass_high_q"] >= vdd - band, f"Q reached only {found['pass_high_q']:.3f} V after D rose"
    assert found["pass_low_q"] <= band, f"Q fell only to {found['pass_low_q']:.3f} V after D fell"


@pytest.mark.parametrize("corner", CORNERS)
def test_closed_latch_holds_q(corner, outputs):
    found = measurements(outputs[corner], ["hold_high_q", "hold_low_q"])
    for name, value in found.items():
        report(corner, name, value, "V")
    vdd, band = limits(corner)
    assert found["hold_high_q"] >= vdd - band, f"held high Q dropped to {found['hold_high_q']:.3f} V as D toggled"
    assert found["hold_low_q"] <= band, f"held low Q rose to {found['hold_low_q']:.3f} V as D toggled"


@pytest.mark.parametrize("corner", CORNERS)
def test_short_pulse_writes_against_feedback(corner, outputs):
    found = measurements(outputs[corner], ["pulse_width", "s_rise_time", "s_fall_time", "written_high_s",
                                           "written_low_q", "written_low_s", "written_high_q"])
    for name in ("pulse_width", "s_rise_time", "s_fall_time"):
        report(corner, name, found[name], "ps")
    for name in ("written_high_s", "written_low_q", "written_low_s", "written_high_q"):
        report(corner, name, found[name], "V")
    vdd, band = limits(corner)
    write = max(found["s_rise_time"], found["s_fall_time"])
    assert found["pulse_width"] >= CRITERION["margin"] * write, \
        f"the {found['pulse_width'] * 1e12:.0f} ps pulse is under {CRITERION['margin']:g} times the {write * 1e12:.0f} ps write"
    assert found["written_high_s"] >= vdd - band, f"s reached only {found['written_high_s']:.3f} V"
    assert found["written_low_q"] <= band, f"Q fell only to {found['written_low_q']:.3f} V"
    assert found["written_low_s"] <= band, f"s fell only to {found['written_low_s']:.3f} V"
    assert found["written_high_q"] >= vdd - band, f"Q reached only {found['written_high_q']:.3f} V"


def test_deck_states_band_and_margin():
    assert set(CRITERION) >= {"band", "margin"}
