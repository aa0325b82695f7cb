"""Jobs of the clock gate study: one ngspice instance each"""

from study import results
from study.clock_gate import benches, measure, netlists
from study.feedback_length import jobs as feedback
from study.feedback_length.benches import CASES

OUT = netlists.ROOT / "build" / "study" / "clock_gate"
STORE = results.Store(OUT, "python3 -m study.clock_gate run")
folder, done, save, load = STORE.folder, STORE.done, STORE.save, STORE.load
HALF_FOLDER = netlists.SCHEMATIC / "half_fingers"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SETUP_CORNERS = ("tt", "ss")
SETUP_DRIVES = (1, 2, 4)
RING_CORNERS = ("tt", "ss")
BUMP_CORNERS = CORNERS

# Least and greatest load of the kit's dlclkp_1, dlclkp_2 and dlclkp_4
# tables in pF, and the least and greatest CLK slew of their slew axis in s
LOADS = {1: (0.0005, 0.152903), 2: (0.0005, 0.2957252), 4: (0.0005, 0.5081275)}
SLEWS = (0.01e-9, 1.5e-9)
SETUP_SLEW = 0.01e-9
LOAD_STEPS = 8

# The three middle loads of the kit's dlclkp_4 table in pF, where the study
# checks at X = 4 and ss that the least load bounds every constraint
MIDDLE_LOADS = (0.00502695, 0.0159394, 0.0505404)
MIDDLE_DRIVE = 4
MIDDLE_CORNER = "ss"

# Our CDL with each wiring, and the kit's extracted cells
SOURCES = (("ours", "node"), ("ours", "drawn"), ("kit", "extracted"))
WIRINGS = ("node", "drawn")

# The kit's dlclkp_1 gives a pulse 0.3% short of the CLK high phase at ss
# with GATE steady, so no GATE offset meets the full-pulse criterion there.
# Every cell's constraints are searched at each pulse allowance of this
# ladder (a pulse of 99% of the CLK high phase counts as whole at 1%); the
# kit-relative rule compares ours and the kit's at the least allowance that
# gives the kit's cell a boundary at that corner.
ALLOWANCE = 0.01
ALLOWANCES = (0.0, ALLOWANCE)
CONSTRAINTS = tuple((source, wiring, allowance) for source, wiring in SOURCES for allowance in ALLOWANCES)
KIT_DRIVES = (1, 2, 4)
RINGS = {"ours_node": ("ours", "node", None), "ours_drawn": ("ours", "drawn", None),
         "half_node": ("ours", "node", HALF_FOLDER), "half_drawn": ("ours", "drawn", HALF_FOLDER),
         "kit": ("kit", "extracted", None)}


# Mixed step-up rings: the drawn gates as extracted, the undrawn dlclkp_2
# with the drawn latch's wiring and the schematic inverters; in the
# half-finger case dlclkp_4 is the patched schematic, so only dlclkp_1 is
# extracted. Each is {variant: (schematic folder, drives taken as extracted)}.
MIXED_RINGS = {"mixed": (None, netlists.EXTRACTED_DRIVES), "half_mixed": (HALF_FOLDER, (1,))}


def gate_name(source, wiring, drive, corner):
    return f"gate_{source}_{wiring}_x{drive}_{corner}"


def ring_name(variant, corner):
    return f"ring_{variant}_{corner}"


def constraint_name(source, wiring, drive, corner, allowance):
    return f"constraints_{source}_{wiring}_x{drive}_{corner}" + (f"_allow{allowance:g}" if allowance else "")


def fit_name(wiring, drive, corner):
    return f"fit_ours_{wiring}_x{drive}_{corner}"


def middle_name(wiring):
    return f"middle_ours_{wiring}_x{MIDDLE_DRIVE}_{MIDDLE_CORNER}"


def task_name(task):
    function, arguments = task
    names = {"gate": gate_name, "ring": ring_name, "mixed_ring": ring_name, "constraints": constraint_name,
             "fit": fit_name, "middle": middle_name}
    return names[function](*arguments)


def constraint_tasks():
    return [("constraints", (source, wiring, drive, corner, allowance)) for source, wiring, allowance in CONSTRAINTS
            for drive in SETUP_DRIVES for corner in SETUP_CORNERS]


def fit_tasks():
    return [("fit", (wiring, drive, corner)) for wiring in WIRINGS for drive in SETUP_DRIVES
            for corner in SETUP_CORNERS]


def middle_tasks():
    return [("middle", (wiring,)) for wiring in WIRINGS]


def gate_tasks():
    tasks = []
    for source, wiring in SOURCES:
        drives = KIT_DRIVES if source == "kit" else netlists.DRIVES
        for drive in drives:
            for corner in CORNERS:
                tasks.append(("gate", (source, wiring, drive, corner)))
    return tasks


def extracted_tasks():
    """The gate jobs of the drawn clock gates as extracted at every corner, and the mixed rings."""
    return ([("gate", ("ours", "extracted", drive, corner)) for drive in netlists.EXTRACTED_DRIVES
             for corner in CORNERS]
            + [("mixed_ring", (variant, corner)) for variant in MIXED_RINGS for corner in RING_CORNERS])


def ring_tasks():
    return [("ring", (variant, corner)) for variant in RINGS for corner in RING_CORNERS]


def all_tasks():
    """Every job, the longest first so that the pool ends together."""
    return constraint_tasks() + middle_tasks() + fit_tasks() + ring_tasks() + gate_tasks()


def library(source, wiring, schematic=netlists.SCHEMATIC):
    return netlists.library(source, "node" if source == "kit" else wiring, schematic)


def gate(source, wiring, drive, corner_name):
    name = gate_name(source, wiring, drive, corner_name)
    print(f"study: {name}", flush=True)
    corner = feedback.corner_settings(corner_name)
    bench = benches.StudyGate(folder(name), drive, corner, source, wiring, library(source, wiring))
    vdd = corner["vdd"]
    result = {"source": source, "wiring": wiring, "drive": drive, "corner": corner_name}

    # C(CLK) per X with GATE held high and held low
    bench.condition(LOADS[drive][0], benches.CHARGE_SLEW)
    result["clock_capacitance"] = {}
    for high in (True, False):
        rise, fall = bench.clock_charge(high)
        result["clock_capacitance"]["high" if high else "low"] = measure.clock_capacitance(rise, fall, vdd, drive)

    # GCLK pulse over the CLK high phase at both loads and slews
    pulses = []
    for load in LOADS[drive]:
        for slew in SLEWS:
            bench.condition(load, slew)
            pulses.append({"load_pf": load, "clock_slew": slew, "ratio": bench.pulse_ratio()})
    result["pulses"] = pulses

    # Bisect the greatest load that holds the pulse rule, where the greatest of the table does not
    result["load_limits"] = []
    for slew in SLEWS:
        least, greatest = [entry for entry in pulses if entry["clock_slew"] == slew]
        if greatest["ratio"] >= measure.PULSE_LIMIT:
            continue
        if least["ratio"] < measure.PULSE_LIMIT:
            result["load_limits"].append({"clock_slew": slew, "load_pf": None})
            continue

        def holds(load, slew=slew):
            bench.condition(load, slew)
            return bench.pulse_ratio() >= measure.PULSE_LIMIT
        _, passing = feedback.measure.bisect(holds, greatest["load_pf"], least["load_pf"], LOAD_STEPS)
        result["load_limits"].append({"clock_slew": slew, "load_pf": passing})

    # Peak of GCLK when GATE falls while CLK is low and CLK then rises
    result["bump"] = [{"load_pf": LOADS[drive][0], "clock_slew": slew, "peak": bench.gated_bump(LOADS[drive][0], slew)}
                      for slew in SLEWS]

    # FO3 delay and the energy of one clock period
    rise, fall, high_energy = bench.fo3(True)
    _, _, low_energy = bench.fo3(False)
    result["fo3"] = {"rise": rise, "fall": fall, "energy_high": high_energy, "energy_low": low_energy}

    result["runs"] = bench.runs
    return save(name, result)


def search_loads(name, bench, loads):
    """Full-pulse setup and hold of both GATE edges at each load and the least CLK slew."""
    found = []
    for load in loads:
        bench.condition(load, SETUP_SLEW)
        cases = {}
        for case in CASES:
            try:
                cases[case] = feedback.search_criterion(bench, case, "full")
            except measure.WaveError as error:
                cases[case] = {"value": None, "error": str(error)}
        found.append({"load_pf": load, "clock_slew": SETUP_SLEW, "cases": cases})
        print(f"study: {name} at {load} pF done after {bench.runs} runs", flush=True)
    return found


def constraints(source, wiring, drive, corner_name, allowance):
    """Full-pulse setup and hold of both GATE edges at both loads and the least CLK slew."""
    name = constraint_name(source, wiring, drive, corner_name, allowance)
    print(f"study: {name}", flush=True)
    corner = feedback.corner_settings(corner_name)
    bench = benches.StudyGate(folder(name), drive, corner, source, wiring, library(source, wiring), with_fo3=False)
    bench.full_width *= 1 - allowance
    found = search_loads(name, bench, LOADS[drive])
    return save(name, {"source": source, "wiring": wiring, "drive": drive, "corner": corner_name,
                       "allowance": allowance, "constraints": found, "runs": bench.runs})


def middle(wiring):
    """Our constraints at X = 4 and ss at the three middle loads of the kit's dlclkp_4 table."""
    name = middle_name(wiring)
    print(f"study: {name}", flush=True)
    corner = feedback.corner_settings(MIDDLE_CORNER)
    bench = benches.StudyGate(folder(name), MIDDLE_DRIVE, corner, "ours", wiring, library("ours", wiring),
                              with_fo3=False)
    found = search_loads(name, bench, MIDDLE_LOADS)
    return save(name, {"source": "ours", "wiring": wiring, "drive": MIDDLE_DRIVE, "corner": MIDDLE_CORNER,
                       "allowance": 0.0, "constraints": found, "runs": bench.runs})


def fit(wiring, drive, corner_name):
    """The enable latch's regeneration time constant by the feedback length study's fit, at the least load and CLK slew."""
    name = fit_name(wiring, drive, corner_name)
    print(f"study: {name}", flush=True)
    corner = feedback.corner_settings(corner_name)
    bench = benches.StudyGate(folder(name), drive, corner, "ours", wiring, library("ours", wiring), with_fo3=False)
    bench.condition(LOADS[drive][0], SETUP_SLEW)
    decision = feedback.search_criterion(bench, "setup_rise", "decision")
    found = feedback.fit_gate(bench, decision["bracket"])
    print(f"study: {name} tau {found['tau'] * 1e12:.1f} ps from {len(found['distances'])} points", flush=True)
    return save(name, {"wiring": wiring, "drive": drive, "corner": corner_name, "load_pf": LOADS[drive][0],
                       "clock_slew": SETUP_SLEW, "decision": decision, "fit": found, "runs": bench.runs})


def ring(variant, corner_name):
    source, wiring, schematic = RINGS[variant]
    return run_ring(variant, corner_name, library(source, wiring, schematic or netlists.SCHEMATIC))


def mixed_ring(variant, corner_name):
    schematic, drawn = MIXED_RINGS[variant]
    return run_ring(variant, corner_name,
                    netlists.library("ours", "extracted", schematic or netlists.SCHEMATIC, drawn=drawn))


def run_ring(variant, corner_name, text):
    name = ring_name(variant, corner_name)
    print(f"study: {name}", flush=True)
    corner = feedback.corner_settings(corner_name)
    figures = benches.ring(folder(name), corner, text, f"clock gate study, step-up ring, {variant}, {corner_name}")
    change = measure.ring_error(figures["period_stepup_ps"], figures["period_reference_ps"])
    if abs(abs(change) - figures["period_error_pct"]) > 1e-3:
        raise measure.WaveError(f"the deck's error of {figures['period_error_pct']:g}% disagrees with its periods")
    return save(name, {"variant": variant, "corner": corner_name, "change_pct": change, **figures})
