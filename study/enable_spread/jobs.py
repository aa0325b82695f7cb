"""Jobs of the enable latch spread study: one ngspice instance each"""

from char.waves import WaveError, bisect
from study import results
from study.clock_gate import benches as gate_benches, jobs as gate_jobs, measure as gate_measure
from study.clock_gate import netlists as gate_netlists
from study.enable_spread import benches, measure, netlists
from study.feedback_length import jobs as feedback
from study.feedback_length.benches import CASES

OUT = netlists.ROOT / "build" / "study" / "enable_spread"
STORE = results.Store(OUT, "python3 -m study.enable_spread run")
folder, done, save, load = STORE.folder, STORE.done, STORE.save, STORE.load
VARIANT_ROOT = OUT / "variants"

CORNERS = ("tt", "ss")
SEEDS = 40
DRIVES = (1, 4)
KIT_ALLOWANCE = gate_jobs.ALLOWANCE

# Least and greatest load and CLK slew of the kit's tables, as four
# conditions (load, slew); the trade runs the least load at both slews
LOADS = gate_jobs.LOADS
SLEWS = gate_jobs.SLEWS
CONDITIONS = ((0, 0), (1, 0), (0, 1), (1, 1))
ALL = tuple(range(len(CONDITIONS)))

# A seed's constraint is bisected from the nominal one plus and minus the
# span of its CLK slew, to 0.29 ps at the least slew and 0.44 ps at the
# greatest, where the CLK phase inverter's threshold offset moves the
# latch's closing by tens of ps. A sensitivity shifts one threshold by
# SHIFT sigma up and down and bisects over the same span to 0.02 ps.
SPANS = (150e-12, 450e-12)
STEPS = (10, 11)
SHIFT = 1.0
SENSITIVITY_STEPS = (14, 16)

# Fingers per stage of each clock gate tried; "Nx" is N fingers per X.
# The stages named take the fingers of the clock gate's first circuit, and
# the stages not named take those of magic/clkgate.tcl, which holds the
# chosen variant's. The runs of doc/clock_gate.rst were made before the
# trim of the enable stages, so at X = 4 a run today takes one enable
# inverter finger and one enable PMOS where they had two and four.
INITIAL = {"phase_n": "1x", "phase_p": "1x", "second": 1, "input": 1, "pass": 1, "forward": 1}
VARIANTS = {
    "initial": INITIAL,
    "input2": {**INITIAL, "input": 2},
    "latch2": {**INITIAL, "input": 2, "pass": 2},
    "ckn2": {**INITIAL, "phase_n": "2x"},
}
CHOSEN = "input2"

# Variants run at every condition and drive; the others at X = 1 and the
# least load, with the least and the greatest CLK slew
FULL = ("initial", CHOSEN)
TRADE = (0, 2)


def variant_folder(variant):
    if variant not in VARIANTS:
        raise WaveError(f"there is no variant {variant}")
    return VARIANT_ROOT / variant


def write_variants(variants):
    for variant in variants:
        if variant != "kit":
            netlists.write_variant(variant_folder(variant), VARIANTS[variant])


def library(variant):
    """The subcircuits of a variant, or of the kit's cells for the variant kit."""
    if variant == "kit":
        return gate_netlists.library("kit")
    return gate_netlists.library("ours", "node", variant_folder(variant))


def settings(drive, index):
    load_index, slew_index = CONDITIONS[index]
    return LOADS[drive][load_index], SLEWS[slew_index]


def make_bench(name, variant, drive, corner_name, seed=None):
    mismatch = seed is not None
    corner = feedback.corner_settings(corner_name, mismatch=mismatch)
    source = "kit" if variant == "kit" else "ours"
    allowance = KIT_ALLOWANCE if variant == "kit" else 0.0
    bench = benches.SpreadGate(folder(name), drive, corner, source, library(variant), seed, allowance)
    return bench, allowance


def thresholds(bench, variant, drive):
    """Every device's delvto of our gate, in V; the kit's cells are not read."""
    if variant == "kit":
        return {}
    return {device: bench.threshold(device, model)
            for device, model, _, _ in netlists.gate_devices(variant_folder(variant), drive)}


def nominal_name(variant, drive, corner):
    return f"nominal_{variant}_x{drive}_{corner}"


def seed_name(variant, drive, corner, seed):
    return f"seed_{variant}_x{drive}_{corner}_{seed:02d}"


def sensitivity_name(variant, corner, device):
    return f"sensitivity_{variant}_{corner}_{device}"


def costs_name(variant):
    return f"costs_{variant}"


def nominal(variant, drive, corner_name):
    """Full-pulse setup and hold of both GATE edges at each condition of the variant, without mismatch."""
    name = nominal_name(variant, drive, corner_name)
    print(f"study: {name}", flush=True)
    bench, allowance = make_bench(name, variant, drive, corner_name)
    found = []
    for index in ALL:
        if index not in variant_conditions(variant):
            found.append(None)
            continue
        load_pf, slew = settings(drive, index)
        bench.condition(load_pf, slew)
        cases = {}
        for case in CASES:
            try:
                cases[case] = feedback.search_criterion(bench, case, "full")
            except WaveError as error:
                cases[case] = {"value": None, "error": str(error)}
        found.append({"load_pf": load_pf, "clock_slew": slew, "cases": cases})
        print(f"study: {name} condition {index} done after {bench.runs} runs", flush=True)
    return save(name, {"variant": variant, "drive": drive, "corner": corner_name, "allowance": allowance,
                       "conditions": found, "thresholds": thresholds(bench, variant, drive), "runs": bench.runs})


def seed_run(variant, drive, corner_name, seed, indices):
    """One mismatch seed: each constraint bisected around its nominal value."""
    name = seed_name(variant, drive, corner_name, seed)
    reference = load(nominal_name(variant, drive, corner_name))
    bench, allowance = make_bench(name, variant, drive, corner_name, seed)
    found, errors = {}, {}
    for index in indices:
        load_pf, slew = settings(drive, index)
        bench.condition(load_pf, slew)
        values = {}
        for case, entry in reference["conditions"][index]["cases"].items():
            if entry["value"] is None:
                continue
            passes = lambda offset, case=case: bench.run(case, offset)[0]["full"]
            span, steps = SPANS[CONDITIONS[index][1]], STEPS[CONDITIONS[index][1]]
            try:
                values[case] = bisect(passes, entry["value"] - span, entry["value"] + span, steps)[1]
            except WaveError as error:
                # Keep the seed as failed; the report refuses its sample
                values[case] = None
                errors[f"{index} {case}"] = str(error)
        found[str(index)] = values
    print(f"study: {name} done after {bench.runs} runs" + (f", {len(errors)} without a boundary" if errors else ""),
          flush=True)
    return save(name, {"variant": variant, "drive": drive, "corner": corner_name, "seed": seed,
                       "allowance": allowance, "conditions": found, "errors": errors,
                       "thresholds": thresholds(bench, variant, drive), "runs": bench.runs})


def sensitivity(variant, corner_name, device):
    """Each constraint of dlclkp_1 with one device's threshold shifted up and down."""
    name = sensitivity_name(variant, corner_name, device)
    reference = load(nominal_name(variant, 1, corner_name))
    models = {entry[0]: entry for entry in netlists.gate_devices(variant_folder(variant))}
    if device not in models:
        raise WaveError(f"dlclkp_1 of {variant} has no device {device}")
    _, model, width, length = models[device]
    sigma = netlists.mismatch_sigma(model, width, length)
    bench, _ = make_bench(name, variant, 1, corner_name)
    middle = bench.threshold(device, model)
    found = {}
    for index in ALL:
        load_pf, slew = settings(1, index)
        bench.condition(load_pf, slew)
        values = {}
        for case, entry in reference["conditions"][index]["cases"].items():
            if entry["value"] is None:
                continue
            span, steps = SPANS[CONDITIONS[index][1]], SENSITIVITY_STEPS[CONDITIONS[index][1]]
            shifted = []
            for sign in (1, -1):
                bench.set_threshold(device, model, middle + sign * SHIFT * sigma)
                passes = lambda offset, case=case: bench.run(case, offset)[0]["full"]
                shifted.append(bisect(passes, entry["value"] - span, entry["value"] + span, steps)[1])
            bench.set_threshold(device, model, middle)
            values[case] = {"plus": shifted[0], "minus": shifted[1],
                            "slope": measure.sensitivity(shifted[0], shifted[1], SHIFT * sigma)}
        found[str(index)] = values
    print(f"study: {name} done after {bench.runs} runs", flush=True)
    return save(name, {"variant": variant, "corner": corner_name, "device": device, "model": model,
                       "width": width, "length": length, "sigma": sigma, "stage": netlists.stage_of(device),
                       "conditions": found, "runs": bench.runs})


def pulse_name(variant, drive, corner, seed):
    return f"pulse_{variant}_x{drive}_{corner}_{seed:02d}"


def pulse_seed(variant, drive, corner_name, seed):
    """GCLK's pulse over the CLK high phase with GATE held high, at each condition of one seed."""
    name = pulse_name(variant, drive, corner_name, seed)
    bench, allowance = make_bench(name, variant, drive, corner_name, seed)
    ratios = {}
    for index in variant_conditions(variant):
        bench.condition(*settings(drive, index))
        ratios[str(index)] = bench.pulse_ratio()
    print(f"study: {name} least ratio {min(ratios.values()):.4f}", flush=True)
    return save(name, {"variant": variant, "drive": drive, "corner": corner_name, "seed": seed, "ratios": ratios,
                       "runs": bench.runs})


def costs(variant):
    """C(CLK) per X, the FO3 delays and the energy per cycle of dlclkp_1 at tt."""
    name = costs_name(variant)
    print(f"study: {name}", flush=True)
    corner = feedback.corner_settings("tt")
    source = "kit" if variant == "kit" else "ours"
    bench = gate_benches.StudyGate(folder(name), 1, corner, source, "node", library(variant))
    bench.condition(LOADS[1][0], gate_benches.CHARGE_SLEW)
    capacitance = {}
    for high in (True, False):
        rise, fall = bench.clock_charge(high)
        capacitance["high" if high else "low"] = gate_measure.clock_capacitance(rise, fall, corner["vdd"], 1)
    rise, fall, high_energy = bench.fo3(True)
    _, _, low_energy = bench.fo3(False)
    return save(name, {"variant": variant, "clock_capacitance": capacitance,
                       "fo3": {"rise": rise, "fall": fall, "energy_high": high_energy, "energy_low": low_energy},
                       "runs": bench.runs})


def variant_drives(variant):
    return DRIVES if variant in FULL or variant == "kit" else (1,)


def variant_conditions(variant):
    return ALL if variant in FULL or variant == "kit" else TRADE


def nominal_tasks(variants):
    return [("nominal", (variant, drive, corner)) for variant in variants
            for drive in variant_drives(variant) for corner in CORNERS]


def seed_tasks(variants, seeds=SEEDS):
    return [("seed_run", (variant, drive, corner, seed, variant_conditions(variant))) for variant in variants
            for drive in variant_drives(variant) for corner in CORNERS for seed in range(1, seeds + 1)]


def pulse_tasks(variants, seeds=SEEDS):
    return [("pulse_seed", (variant, drive, corner, seed)) for variant in variants
            for drive in variant_drives(variant) for corner in CORNERS for seed in range(1, seeds + 1)]


def sensitivity_tasks(variant):
    return [("sensitivity", (variant, corner, device)) for corner in CORNERS
            for device, _, _, _ in netlists.gate_devices(variant_folder(variant))]


def cost_tasks(variants):
    return [("costs", (variant,)) for variant in variants]


def task_name(task):
    function, arguments = task
    if function == "seed_run":
        return seed_name(*arguments[:4])
    names = {"nominal": nominal_name, "sensitivity": sensitivity_name, "costs": costs_name, "pulse_seed": pulse_name}
    return names[function](*arguments)
