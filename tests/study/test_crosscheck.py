"""The study's setup of GATE at tt against a separate ngspice deck"""

import json
import os
import pathlib
import re
import subprocess

import pytest

from study.feedback_length import circuits

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "study_gate_setup.sp"
SUMMARY = ROOT / "study" / "feedback_length" / "summary.json"
PERIOD_NS = 10.0
VDD = 1.8

# Try each figure 2% early and 2% late. The half-swing and full-pulse setups
# of the rising GATE lie a factor of about 2 apart, and the falling GATE's
# half-swing setup is 60 ps later than the rising one's, so a swapped
# criterion, edge or factor lands on the wrong side.
MARGIN = 0.02


def simulate(folder, length, offset_ps):
    """Start the deck in tests/cases for one GATE offset, in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gate_x1.sp").write_text(circuits.clock_gate(1, length))
    text = DECK.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("OFFSET", f"{offset_ps:.3f}p")
    (folder / "deck.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def result(process):
    """Peak (V) and width at half swing (ns) of the GCLK pulse."""
    output = process.communicate(timeout=300)[0]
    found = re.search(r"^RESULT peak (\S+) width ?(\S*)$", output, re.M)
    assert found, f"the deck printed no result:\n{output[-2000:]}"
    peak = float(found[1])
    if not found[2]:
        assert peak < 0.9 * VDD, f"GCLK reached {peak} V but the deck measured no width"
        return peak, 0.0
    return peak, float(found[2]) * 1e9


@pytest.fixture(scope="module")
def figures():
    summary = json.loads(SUMMARY.read_text())
    length = summary["chosen_length"]
    return length, summary["setup_rise_tt_x1_least_load_and_slew_ps"][f"{length:.2f}"]


@pytest.fixture(scope="module")
def pulses(figures, tmp_path_factory):
    length, setup = figures
    folder = tmp_path_factory.mktemp("study_gate_setup")
    runs = {}
    for criterion in ("half", "full"):
        for side, factor in (("early", 1 - MARGIN), ("late", 1 + MARGIN)):
            offset = setup[criterion] * factor
            print(f"crosscheck: GATE {offset:.1f} ps before CLK, L = {length:.2f} um ({criterion}, {side})")
            runs[criterion, side] = simulate(folder / f"{criterion}_{side}", length, offset)
    return {key: result(process) for key, process in runs.items()}


def test_half_swing_setup(pulses):
    assert pulses["half", "early"][0] < VDD / 2
    assert pulses["half", "late"][0] >= VDD / 2


def test_full_pulse_setup(pulses):
    early_peak, early_width = pulses["full", "early"]
    late_peak, late_width = pulses["full", "late"]
    assert early_peak < 0.9 * VDD or early_width < PERIOD_NS / 2
    assert late_peak >= 0.9 * VDD and late_width >= PERIOD_NS / 2
