"""The clock gate study's pulse, FO3 delay and energy against a separate ngspice deck"""

import json
import os
import pathlib
import re
import subprocess

import pytest

from study.clock_gate import netlists

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "dlclkp_1_tt_crosscheck.sp"
SUMMARY = ROOT / "study" / "clock_gate" / "summary.json"
VDD = 1.8
CLOCK_WIDTH = 5e-9

# The pulse is 13 ps longer than the CLK high phase, and rise and fall
# differ by about 20 ps, so 1.5 ps on the width and 3% on each delay and
# on the energy catch a swapped edge, a lost margin or a factor of 2
WIDTH_MARGIN = 1.5e-12
MARGIN = 0.03


@pytest.fixture(scope="module")
def deck_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crosscheck")
    written = subprocess.run(["tclsh", str(ROOT / "magic" / "schematic.tcl"), str(folder),
                              "rlg12t__dlclkp_1", "rlg12t__dlclkp_2", "rlg12t__dlclkp_4", "rlg12t__inv_1", "rlg12t__inv_4"],
                             capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    (folder / "library.sp").write_text(netlists.library("ours", "node", folder, folder))
    (folder / "deck.sp").write_text(DECK.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    print("clock gate: running the cross-check deck", flush=True)
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600).stdout
    found = re.search(r"^RESULT width (\S+) rise (\S+) fall (\S+) charge (\S+)$", output, re.M)
    assert found, f"the deck printed no result:\n{output[-2000:]}"
    return {name: float(value) for name, value in zip(("width", "rise", "fall", "charge"), found.groups())}


@pytest.fixture(scope="module")
def study():
    assert SUMMARY.is_file(), f"{SUMMARY} is missing; run make study-clock-gate"
    return json.loads(SUMMARY.read_text())["crosscheck_x1_tt"]


def test_pulse_width(deck_result, study):
    width = study["ratio"] * CLOCK_WIDTH
    print(f"clock gate: GCLK pulse {width * 1e12:.1f} ps in the study, {deck_result['width'] * 1e12:.1f} ps in the deck")
    assert deck_result["width"] == pytest.approx(width, abs=WIDTH_MARGIN)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fo3_delay(deck_result, study, edge):
    print(f"clock gate: FO3 {edge} {study[edge] * 1e12:.1f} ps in the study, {deck_result[edge] * 1e12:.1f} ps in the deck")
    assert deck_result[edge] == pytest.approx(study[edge], rel=MARGIN, abs=0)


def test_energy_per_cycle(deck_result, study):
    energy = -VDD * deck_result["charge"]
    print(f"clock gate: {study['energy_high'] * 1e15:.1f} fJ a cycle in the study, {energy * 1e15:.1f} fJ in the deck")
    assert energy == pytest.approx(study["energy_high"], rel=MARGIN, abs=0)


# The time constant and the bump while gated, each from a deck of its own
TAU_DECK = ROOT / "tests" / "cases" / "dlclkp_1_tt_tau.sp"
BUMP_DECK = ROOT / "tests" / "cases" / "dlclkp_4_ss_bump.sp"

# The deck takes tau from two leads 100 times apart where the study fits
# five, so 5% catches a factor of 2 or a logarithm of the wrong base (2.3)
TAU_MARGIN = 0.05
# The peak is 2% of VDD; 10% of it catches a factor of 2 or a gate that
# passes the pulse (GATE rising instead of falling)
BUMP_MARGIN = 0.10


def run_deck(folder, deck, pattern):
    (folder / "deck.sp").write_text(deck.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    print(f"clock gate: running {deck.name}", flush=True)
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600).stdout
    found = re.search(pattern, output, re.M)
    assert found, f"{deck.name} printed no result:\n{output[-2000:]}"
    return [float(value) for value in found.groups()]


@pytest.fixture(scope="module")
def library_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    written = subprocess.run(["tclsh", str(ROOT / "magic" / "schematic.tcl"), str(folder), *netlists.GATES.values(),
                              *netlists.INVERTERS.values()], capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    (folder / "library.sp").write_text(netlists.library("ours", "node", folder, folder))
    return folder


@pytest.fixture(scope="module")
def summary():
    assert SUMMARY.is_file(), f"{SUMMARY} is missing; run make study-clock-gate"
    return json.loads(SUMMARY.read_text())


def test_time_constant(library_folder, summary):
    tau = run_deck(library_folder, TAU_DECK, r"^RESULT near \S+ far \S+ tau (\S+)$")[0]
    study_tau = summary["crosscheck_tau_x1_tt"]
    print(f"clock gate: time constant {study_tau * 1e12:.1f} ps in the study, {tau * 1e12:.1f} ps in the deck")
    assert tau == pytest.approx(study_tau, rel=TAU_MARGIN, abs=0)


def test_bump_while_gated(library_folder, summary):
    peak = run_deck(library_folder, BUMP_DECK, r"^RESULT peak (\S+)$")[0]
    study_peak = summary["crosscheck_bump_x4_ss"]
    print(f"clock gate: GCLK peak while gated {study_peak * 1e3:.1f} mV in the study, {peak * 1e3:.1f} mV in the deck")
    assert peak == pytest.approx(study_peak, rel=BUMP_MARGIN, abs=0)
