"""Extracted clock gates: pulses, gating and late enable edges at ss and ff"""

import os
import pathlib
import subprocess

import pytest

from spice_measures import MeasureError, measurements, parameters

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
    runs = {}
    for cell, corner in RUNS:
        path = folder / f"{cell}_{corner}.sp"
        path.write_text(deck_text(cell, corner))
        print(f"running ngspice on {DECK.name} for {cell} at {corner}")
        with open(folder / f"{cell}_{corner}.log", "w") as log:
            runs[cell, corner] = subprocess.Popen(["ngspice", "-b", str(path)], cwd=ROOT, stdin=subprocess.DEVNULL,
                                                  stdout=log, stderr=subprocess.STDOUT)
    try:
        for run in runs.values():
            run.wait(timeout=300)
    finally:
        for run in runs.values():
            if run.poll() is None:
                run.kill()
    return {(cell, corner): (folder / f"{cell}_{corner}.log").read_text() for cell, corner in RUNS}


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


OUTPUT = """Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
clk_high            =  9.998000e-10 targ=  3.999e-09 trig=  2.999e-09
gated_max           =  2.103000e-03 at=  5.164500e-09
"""


def test_complete_output_is_read():
    assert measurements(OUTPUT, ["clk_high", "gated_max"]) == {"clk_high": 9.998e-10, "gated_max": 2.103e-3}


def test_missing_pulse_is_refused():
    output = OUTPUT + "Error: measure  pulse_after  trig(TARG) : out of interval\n"
    with pytest.raises(MeasureError, match="printed no pulse_after; ngspice said: Error: measure  pulse_after"):
        measurements(output, ["clk_high", "pulse_after"])


@pytest.mark.parametrize("word, message", [
    ("failed", "gated_max is 'failed', not a number"),
    ("2.1e-0x", "gated_max is '2.1e-0x', not a number"),
    ("inf", "gated_max is inf"),
])
def test_garbled_measurement_is_refused(word, message):
    output = OUTPUT.replace("2.103000e-03 at=  5.164500e-09", word)
    with pytest.raises(MeasureError, match=message):
        measurements(output, ["clk_high", "gated_max"])


def test_deck_states_band_and_leaves_nothing_unfilled():
    assert CRITERION["band"] == 0.1
    assert "$" not in deck_text("rlg12t__dlclkp_4", "ss")
