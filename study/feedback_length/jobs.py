"""Study jobs: nominal searches, regeneration fits, write margin and mismatch"""

import json
import math
import os
import pathlib

from char.library import read_corners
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


def corner_settings(name, mismatch=False):
    corner = dict(read_corners()[name])
    corner["name"] = name
    corner["section"] = corner["process"] + ("_mm" if mismatch else "")
    return corner


def job_folder(name):
    return OUT / name


def save(name, result):
    folder = job_folder(name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def search_case(bench, case, offsets=SCAN, steps=SCAN_STEPS):
    """Scan one case, then bisect the last boundary of each criterion. Values in s."""
    results = {criterion: [] for criterion in CRITERIA}
    for offset in offsets:
        judged = bench.run(case, offset)[0]
        for criterion in CRITERIA:
            results[criterion].append(judged[criterion])
    found = {}
    for criterion in CRITERIA:
        failing, passing = measure.last_pass(offsets, results[criterion])
        failing, passing = measure.bisect(lambda offset: bench.run(case, offset)[0][criterion], failing, passing, steps)
        found[criterion] = {"value": passing, "bracket": [failing, passing],
                            "boundaries": len(measure.boundaries(offsets, results[criterion]))}
    return found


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
