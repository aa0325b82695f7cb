"""Study jobs: nominal searches, regeneration fits, write margin, mismatch and the kit"""

import json
import math
import os
import pathlib

from char.library import read_corners
from study import results
from study.clock_gate import netlists
from study.feedback_length import benches, measure

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study" / "feedback_length"

LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.50)
TEMPLATE_LENGTHS = LENGTHS[1:]
CORNERS = ("tt", "ss")
DRIVES = (1, 4)

# Least and greatest load of the kit's dlclkp_1 and dlclkp_4 tables, in pF,
# and the least and greatest CLK slew of its slew axis, in s
LOADS = {1: (0.0005, 0.152903), 4: (0.0005, 0.5081275)}
SLEWS = (0.01e-9, 1.5e-9)

SCAN = [step * 40e-12 for step in range(-20, 41)]
SCAN_STEPS = 7
CRITERIA = ("decision", "half", "full")
FIT_DISTANCES = tuple(10 ** (exponent / 2) for exponent in range(-27, -22))
FIT_STEPS = 36
FIT_SPAN = 20e-12
MISMATCH_SPAN = 150e-12
MISMATCH_STEPS = 10

# The kit's dlclkp_1 gives a GCLK pulse 0.3% short of the CLK high phase at ss
# with GATE steady, so no offset meets the full-pulse criterion. The kit's
# cells are judged with a pulse of 99% of the half period as a whole one, the
# allowance of the clock gate study.
KIT_DRIVES = (1, 4)
KIT_ALLOWANCE = 0.01


def corner_settings(name, mismatch=False):
    corner = dict(read_corners()[name])
    corner["name"] = name
    corner["section"] = corner["process"] + ("_mm" if mismatch else "")
    return corner


def job_folder(name):
    return OUT / name


def save(name, result):
    return results.save(job_folder(name), result)


def scan_case(bench, case, offsets=SCAN):
    """The judgement of every criterion at each scanned offset."""
    results = {criterion: [] for criterion in CRITERIA}
    for offset in offsets:
        judged = bench.run(case, offset)[0]
        for criterion in CRITERIA:
            results[criterion].append(judged[criterion])
    return results


def narrow(bench, case, criterion, offsets, results, steps=SCAN_STEPS):
    """Bisect the last boundary of one criterion's scan. Values in s."""
    failing, passing = measure.last_pass(offsets, results)
    failing, passing = measure.bisect(lambda offset: bench.run(case, offset)[0][criterion], failing, passing, steps)
    return {"value": passing, "bracket": [failing, passing], "boundaries": len(measure.boundaries(offsets, results))}


def search_criterion(bench, case, criterion, offsets=SCAN, steps=SCAN_STEPS):
    """Scan one case, then bisect the last boundary of one criterion. Values in s."""
    return narrow(bench, case, criterion, offsets, scan_case(bench, case, offsets)[criterion], steps)


def search_case(bench, case, offsets=SCAN, steps=SCAN_STEPS):
    """Scan one case, then bisect the last boundary of each criterion. Values in s."""
    results = scan_case(bench, case, offsets)
    return {criterion: narrow(bench, case, criterion, offsets, results[criterion], steps) for criterion in CRITERIA}


def fit_gate(bench, bracket):
    """Regeneration time constant of the enable latch from setup_rise decision delays."""
    bench.precise()
    middle = bracket[1]
    failing, passing = measure.bisect(lambda offset: bench.run("setup_rise", offset)[0]["decision"],
                                      middle - FIT_SPAN, middle + FIT_SPAN, FIT_STEPS)
    distances, delays = [], []
    for distance in FIT_DISTANCES:
        captured, delay = bench.decision_delay("setup_rise", passing + distance)
        if captured:
            distances.append(distance)
            delays.append(delay)
    return fit_result(distances, delays, passing)


def fit_latch(bench, middle):
    """Regeneration time constant of the latch from the Q delay past the setup boundary."""
    bench.precise()
    failing, passing = measure.bisect(lambda offset: bench.run("setup_rise", offset)[0],
                                      middle - FIT_SPAN, middle + FIT_SPAN, FIT_STEPS)
    distances, delays = [], []
    for distance in FIT_DISTANCES:
        high, delay = bench.run("setup_rise", passing + distance)
        if high and delay is not None:
            distances.append(distance)
            delays.append(delay)
    return fit_result(distances, delays, passing)


def fit_result(distances, delays, boundary):
    """The regeneration fit of the points that captured; the solver's noise can flip one next to the boundary."""
    tau, intercept, residual = measure.regeneration(distances, delays)
    return {"tau": tau, "intercept": intercept, "residual": residual, "boundary": boundary,
            "distances": distances, "delays": delays, "dropped": len(FIT_DISTANCES) - len(distances)}


def nominal_gate(drive, length, corner_name):
    name = f"gate_x{drive}_l{length:.2f}_{corner_name}"
    print(f"study: {name}", flush=True)
    corner = corner_settings(corner_name)
    bench = benches.GateBench(job_folder(name), drive, length, corner)
    conditions = []
    for load in LOADS[drive]:
        for slew in SLEWS:
            bench.condition(load, slew)
            cases = {case: search_case(bench, case) for case in benches.CASES}
            conditions.append({"load_pf": load, "clock_slew": slew, "cases": cases})
            print(f"study: {name} load {load} pF slew {slew * 1e9:g} ns done after {bench.runs} runs", flush=True)
    bench.condition(LOADS[drive][0], SLEWS[0])
    fit = fit_gate(bench, conditions[0]["cases"]["setup_rise"]["decision"]["bracket"])
    return save(name, {"kind": "gate", "drive": drive, "length": length, "corner": corner_name,
                       "conditions": conditions, "fit": fit, "runs": bench.runs})


def nominal_latch(length, corner_name):
    name = f"latch_x1_l{length:.2f}_{corner_name}"
    print(f"study: {name}", flush=True)
    corner = corner_settings(corner_name)
    bench = benches.LatchBench(job_folder(name), 1, length, corner)
    found = {}
    for case in ("setup_rise", "hold_fall"):
        results = [bench.run(case, offset)[0] for offset in SCAN]
        failing, passing = measure.last_pass(SCAN, results)
        failing, passing = measure.bisect(lambda offset: bench.run(case, offset)[0], failing, passing, SCAN_STEPS)
        found[case] = {"value": passing, "bracket": [failing, passing],
                       "boundaries": len(measure.boundaries(SCAN, results))}

    fit = fit_latch(bench, found["setup_rise"]["value"])

    # Find the least GATE pulse that writes over the stored value; the
    # shortest pulse is one with no flat top between its two ramps
    shortest = benches.WRITE_SLEW * benches.RAMP
    if bench.writes(shortest):
        write = {"value": shortest, "bound": "writes at the shortest pulse"}
    else:
        write = {"value": measure.bisect(bench.writes, shortest, 2e-9, 12)[1], "bound": "bisected"}
    return save(name, {"kind": "latch", "drive": 1, "length": length, "corner": corner_name,
                       "cases": found, "fit": fit, "least_write_pulse": write, "runs": bench.runs})


def refit(name):
    """Fit the regeneration of one nominal job again, from its saved setup boundary."""
    path = job_folder(name) / "result.json"
    result = json.loads(path.read_text())
    corner = corner_settings(result["corner"])
    if result["kind"] == "gate":
        bench = benches.GateBench(job_folder(name) / "fit", result["drive"], result["length"], corner)
        bench.condition(LOADS[result["drive"]][0], SLEWS[0])
        result["fit"] = fit_gate(bench, result["conditions"][0]["cases"]["setup_rise"]["decision"]["bracket"])
    else:
        bench = benches.LatchBench(job_folder(name) / "fit", 1, result["length"], corner)
        result["fit"] = fit_latch(bench, result["cases"]["setup_rise"]["value"])
    print(f"study: {name} tau {result['fit']['tau'] * 1e12:.1f} ps from {len(result['fit']['distances'])} points", flush=True)
    return save(name, result)


def mismatch_gate(length, corner_name, seed, brackets):
    """Full-pulse setup and hold of one mismatch sample, at the least load and CLK slew of X = 1."""
    name = f"mismatch_l{length:.2f}_{corner_name}_seed{seed:02d}"
    corner = corner_settings(corner_name, mismatch=True)
    bench = benches.GateBench(job_folder(name), 1, length, corner, seed)
    bench.condition(LOADS[1][0], SLEWS[0])
    found = {}
    for case, nominal in brackets.items():
        passes = lambda offset, case=case: bench.run(case, offset)[0]["full"]
        low, high = nominal - MISMATCH_SPAN, nominal + MISMATCH_SPAN
        found[case] = measure.bisect(passes, low, high, MISMATCH_STEPS)[1]
    print(f"study: {name} " + " ".join(f"{case} {value * 1e12:.1f} ps" for case, value in found.items()), flush=True)
    return save(name, {"kind": "mismatch", "length": length, "corner": corner_name, "seed": seed,
                       "cases": found, "runs": bench.runs})


def kit_name(drive, corner_name):
    return f"kit_x{drive}_{corner_name}"


def kit_circuit(drive, corner_name):
    """The kit's extracted dlclkp behind the clock gate study's adapter, and its latch node."""
    gate = netlists.GATES[drive]
    return {"subckt": netlists.library("kit"), "latch": netlists.LATCH_NODE["kit"][drive],
            "instance": f"Xdut CLK GATE GCLK VGND VGND VPWR VPWR {gate}",
            "title": f"feedback length study, kit sky130_fd_sc_hd__dlclkp_{drive}, {corner_name}"}


def latch_sense(bench):
    """Refuse a latch node that does not follow GATE while CLK is high.

    The decision criterion and the fit's delay both take the node to rise
    with a rising GATE."""
    risen = bool(bench.run("setup_rise", SCAN[-1])[0]["decision"])
    fallen = bool(bench.run("setup_fall", SCAN[-1])[0]["decision"])
    if not (risen and fallen):
        raise measure.MeasureError(f"the latch node {bench.latch} does not follow GATE while CLK is high "
                                   f"(high after GATE rose: {risen}, low after GATE fell: {fallen})")
    return {"node": bench.latch, "high_after_gate_rose": risen, "low_after_gate_fell": fallen}


def kit_gate(drive, corner_name):
    """Setup of a rising GATE and the regeneration fit of the kit's dlclkp at the least load and CLK slew."""
    name = kit_name(drive, corner_name)
    print(f"study: {name}", flush=True)
    corner = corner_settings(corner_name)
    bench = benches.GateBench(job_folder(name), drive, None, corner, circuit=kit_circuit(drive, corner_name))
    bench.full_width *= 1 - KIT_ALLOWANCE
    load, slew = LOADS[drive][0], SLEWS[0]
    bench.condition(load, slew)
    sense = latch_sense(bench)

    # Search each criterion on its own, so that one without a boundary leaves the others
    results = scan_case(bench, "setup_rise")
    found = {}
    for criterion in CRITERIA:
        try:
            found[criterion] = narrow(bench, "setup_rise", criterion, SCAN, results[criterion])
        except measure.MeasureError as error:
            found[criterion] = {"value": None, "error": str(error)}
        value = found[criterion]["value"]
        print(f"study: {name} {criterion} " + (f"{value * 1e12:.1f} ps" if value is not None
                                               else f"has no boundary: {found[criterion]['error']}"), flush=True)

    # Fit on the decision bracket, as the nominal jobs do
    if found["decision"]["value"] is None:
        fit = {"tau": None, "error": "no decision boundary to fit from"}
    else:
        try:
            fit = fit_gate(bench, found["decision"]["bracket"])
        except measure.MeasureError as error:
            fit = {"tau": None, "error": str(error)}
    print(f"study: {name} tau " + (f"{fit['tau'] * 1e12:.1f} ps" if fit["tau"] is not None else f"not fitted: {fit['error']}"),
          flush=True)
    return save(name, {"kind": "kit", "cell": f"{netlists.KIT}dlclkp_{drive}", "drive": drive, "corner": corner_name,
                       "load_pf": load, "clock_slew": slew, "allowance": KIT_ALLOWANCE, "latch_sense": sense,
                       "setup_rise": found, "fit": fit, "runs": bench.runs})


def load_results(prefix):
    found = []
    for path in sorted(OUT.glob(f"{prefix}*/result.json")):
        found.append(json.loads(path.read_text()))
    return found


def statistics(values):
    """Mean and sample standard deviation."""
    if len(values) < 2 or any(not math.isfinite(value) for value in values):
        raise measure.MeasureError("the spread needs two finite samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma
