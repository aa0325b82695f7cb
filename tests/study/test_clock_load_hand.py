"""C(CLK) of the study's dlclkp_1 against a hand calculation from its gate areas"""

import json
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SUMMARY = ROOT / "study" / "clock_gate" / "summary.json"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
EPSILON_OX = 3.9 * 8.854e-12

# The hand figure counts the whole oxide capacitance of every channel and
# both overlaps; a switching gate sees less of its channel, so the simulated
# C(CLK) lies below it. Within 30%, a factor of 2 either way fails.
TOLERANCE = 1.3


def model_figures(model):
    """Oxide capacitance per area (F/m2) and overlap per width (F/m) of a model at tt, one value over every bin."""
    path = MODELS / f"{model}__tt.pm3.spice"
    assert path.is_file(), f"{path} is missing; PDK_ROOT must hold sky130A"
    text = path.read_text()
    figures = {}
    for name, pattern in (("toxe", r"toxe = \{?([0-9.]+e-?[0-9]+)"), ("cgso", r"cgso = ([0-9.eE+-]+)"),
                          ("cgdo", r"cgdo = ([0-9.eE+-]+)")):
        values = {float(value) for value in re.findall(pattern, text)}
        assert len(values) == 1, f"{model} has {len(values)} values of {name} over its bins"
        figures[name] = values.pop()
    return EPSILON_OX / figures["toxe"], figures["cgso"] + figures["cgdo"]


def clock_gates(tmp_path):
    """Width and length in m and the model of every device whose gate is CLK in dlclkp_1's CDL."""
    written = subprocess.run(["tclsh", str(ROOT / "magic" / "schematic.tcl"), str(tmp_path), "rlg12t__dlclkp_1"],
                             capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    devices = []
    for line in (tmp_path / "rlg12t__dlclkp_1.cdl").read_text().splitlines():
        words = line.split()
        if line.startswith("X") and words[2] == "CLK":
            width = float(re.search(r"w=([0-9.]+)", line).group(1)) * 1e-6
            length = float(re.search(r"l=([0-9.]+)", line).group(1)) * 1e-6
            devices.append((width, length, words[5]))
    return devices


def hand_capacitance(devices):
    total = 0.0
    for width, length, model in devices:
        oxide, overlap = model_figures(model)
        total += oxide * width * length + overlap * width
    return total


def test_hand_calculation_recovers_a_known_device():
    # One 1 um x 1 um NMOS: 8.3 fF of oxide and 0.49 fF of overlap
    oxide, overlap = model_figures("sky130_fd_pr__nfet_01v8")
    assert oxide == pytest.approx(8.325e-3, rel=1e-3)
    assert hand_capacitance([(1e-6, 1e-6, "sky130_fd_pr__nfet_01v8")]) == pytest.approx(8.815e-15, rel=1e-3, abs=0)


def test_clock_load_of_dlclkp_1_against_the_hand_figure(tmp_path):
    devices = clock_gates(tmp_path)
    assert len(devices) == 4, f"dlclkp_1 has {len(devices)} gates on CLK, not CKN and the NAND2's pair"
    hand = hand_capacitance(devices)
    assert SUMMARY.is_file(), f"{SUMMARY} is missing; run make study-clock-gate"
    simulated = json.loads(SUMMARY.read_text())["clock_capacitance_x1_tt"]["ours_node"]["high"]
    print(f"clock gate: C(CLK) of dlclkp_1 at tt is {simulated * 1e15:.2f} fF simulated and {hand * 1e15:.2f} fF from the gate areas")
    assert hand / TOLERANCE <= simulated <= hand * TOLERANCE
    assert not hand / TOLERANCE <= 2 * simulated <= hand * TOLERANCE
    assert not hand / TOLERANCE <= simulated / 2 <= hand * TOLERANCE
