"""Characterisation runs and Liberty assembly"""

import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys
import time

from . import axes, deck, latch, liberty, library, logic, measure, spice, tables
from .library import POWER_PORTS, PREFIX, ROOT


class RunError(RuntimeError):
    pass


def model_library():
    """Return the kit's combined model library, refusing a missing kit."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set, so the sky130A models cannot be found")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RunError(f"the model library {path} is missing")
    return path


def workers():
    """Return how many ngspice runs may go at once: the cores this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def simulate(cell, entry, corner, build):
    """Run one cell at one corner in its own folder and return its measurements."""
    if entry["family"] in SEQUENTIAL:
        return simulate_sequential(cell, corner, build)

    # Write the deck into the run folder
    folder = build / "char" / cell / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist = (build / "extracted" / f"{cell}.spice").resolve()
    ports = library.subckt_ports(netlist, cell)
    slews = list(axes.SLEWS_NS)
    loads = list(axes.loads_pf(entry["drive"]))
    text = deck.text(cell, entry, corner, netlist, ports, model_library(), slews, loads)
    (folder / "deck.sp").write_text(text)
    # Run ngspice on one thread in the kit's mode and keep its output beside the deck
    started = time.monotonic()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([*spice.BATCH, "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{cell} at {corner['name']}: ngspice exited with {result.returncode}; see {folder / 'ngspice.out'}")
    # Read every measurement, refusing a gap
    try:
        found = measure.read(log, len(deck.arcs(entry)), len(deck.leakage_states(entry)), len(slews), len(loads))
    except measure.MeasureError as error:
        raise RunError(f"{cell} at {corner['name']}: {error}; see {folder / 'ngspice.out'}") from None
    found.update(cell=cell, corner=corner["name"], slews=slews, loads=loads,
                 seconds=round(time.monotonic() - started, 1))
    (folder / "measured.json").write_text(json.dumps(found, indent=1))
    return found


# Families measured by a search on an ngspice instance of their own process
SEQUENTIAL = ("latch",)


def simulate_sequential(cell, corner, build):
    """Run one sequential cell at one corner in a process of its own, which holds one ngspice instance."""
    folder = build / "char" / cell / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "char", "--build", str(build), "sequential", cell, corner["name"]]
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = (folder / "run.log").read_text().strip().splitlines()[-1:] or ["no output"]
        raise RunError(f"{cell} at {corner['name']}: the sequential run exited with {result.returncode} "
                       f"({tail[0]}); see {folder / 'run.log'}")
    text = library.read_text(folder / "measured.json", "measurements", RunError)
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise RunError(f"{cell} at {corner['name']}: {folder / 'measured.json'} is not valid JSON: {error}") from None
    found["seconds"] = round(time.monotonic() - started, 1)
    return found


def measure_sequential(cell, corner_name, build):
    """Measure one sequential cell at one corner in this process and write its measured.json."""
    catalogue = library.read_catalogue()
    if cell not in catalogue or catalogue[cell]["family"] not in SEQUENTIAL:
        raise RunError(f"{cell} is not a sequential cell of the catalogue")
    corners = library.read_corners()
    if corner_name not in corners:
        raise RunError(f"corner {corner_name} is not in the limits")
    corner = dict(corners[corner_name], name=corner_name)
    build = pathlib.Path(build)
    netlist = (build / "extracted" / f"{cell}.spice").resolve()
    ports = library.subckt_ports(netlist, cell)
    folder = build / "char" / cell / corner_name
    try:
        return latch.measure(cell, catalogue[cell], corner, netlist, ports, model_library(), folder)
    except (latch.LatchError, axes.AxisError) as error:
        raise RunError(f"{cell} at {corner_name}: {error}") from None


def cell_lines(cell, entry, corner, measured, area):
    """Return the Liberty lines of one cell from its measurements."""
    ports = set(POWER_PORTS) if entry["family"] != "tap" else {"VPWR", "VGND"}
    if measured is None:
        if entry["outputs"]:
            raise RunError(f"{cell} has outputs but no measurements at {corner['name']}")
        return liberty.cell(cell, area, ports)
    vdd = corner["vdd"]
    if entry["family"] in SEQUENTIAL:
        try:
            data = latch.liberty_data(measured, entry, vdd)
        except latch.LatchError as error:
            raise RunError(f"{cell} at {corner['name']}: {error}") from None
        return liberty.latch_cell(cell, area, cell.rsplit("_", 1)[0], data)
    slews, loads = measured["slews"], measured["loads"]
    states = deck.leakage_states(entry)
    leakage_w = [vdd * amperes for amperes in measured["leakage"]]
    mean_leakage_w = sum(leakage_w) / len(leakage_w)
    # Turn each arc's points into tables
    per_arc = []
    for arc, points in zip(deck.arcs(entry), measured["arcs"]):
        try:
            found, capacitance = tables.arc_tables(arc, points, slews, loads, vdd, entry["drive"], mean_leakage_w)
        except tables.TableError as error:
            raise RunError(f"{cell} at {corner['name']}: {error}") from None
        per_arc.append((arc, found, capacitance))

    # Give each input the greatest capacitance of its arcs
    inputs = []
    for pin in entry["inputs"]:
        mine = [capacitance for arc, _, capacitance in per_arc if arc["input"] == pin]
        if not mine:
            raise RunError(f"{cell}: input {pin} moves no output, so its capacitance was not measured")
        inputs.append((pin, max(c["rise"] for c in mine), max(c["fall"] for c in mine)))
    # Keep the slowest side state of each arc
    outputs = []
    for pin in entry["outputs"]:
        function = entry["function"][pin]
        tree = logic.parse(function)
        arcs = []
        for related in entry["inputs"]:
            mine = [(arc, found) for arc, found, _ in per_arc if arc["output"] == pin and arc["input"] == related]
            if not mine:
                continue
            sense = logic.timing_sense(tree, entry["inputs"], related)
            merged = {name: tables.worst([found[name] for _, found in mine]) for name in tables.TABLES}
            arcs.append((related, sense, slews, loads, merged))
        transitions = [value for *_, merged in arcs for name in ("rise_transition", "fall_transition")
                       for row in merged[name] for value in row]
        outputs.append((pin, f"({function})", loads[-1], max(transitions), arcs))
    leakage = [(logic.when(state), watts * 1e9) for state, watts in zip(states, leakage_w)]
    return liberty.cell(cell, area, POWER_PORTS, inputs, outputs, leakage, footprint=cell.rsplit("_", 1)[0])


def build_liberty(cells, build, corner_names, jobs=None):
    """Characterise the cells at the corners and write build/lib/rlg12t__CORNER.lib."""
    # Check the corners, the kit and each cell's views before any run
    build = pathlib.Path(build)
    catalogue = library.read_catalogue()
    corners = library.read_corners()
    for name in corner_names:
        if name not in corners:
            raise RunError(f"corner {name} is not in the limits")
        corners[name]["name"] = name
    model_library()
    sizes = {}
    for cell in cells:
        if cell not in catalogue:
            raise RunError(f"unknown cell {cell}")
        sizes[cell] = library.lef_size(build / "lef" / f"{cell}.lef")
        if catalogue[cell]["outputs"] and not (build / "extracted" / f"{cell}.spice").is_file():
            raise RunError(f"{cell} has no extracted netlist {build / 'extracted' / (cell + '.spice')}; run signoff extract first")

    # Simulate each cell with outputs at each corner, one ngspice process per core
    runs = [(cell, name) for cell in cells for name in corner_names if catalogue[cell]["outputs"]]
    jobs = min(jobs or workers(), workers())
    print(f"char: {len(runs)} ngspice runs on up to {jobs} cores", flush=True)
    measured = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, cell, catalogue[cell], corners[name], build): (cell, name)
                   for cell, name in runs}
        for future in concurrent.futures.as_completed(futures):
            cell, name = futures[future]
            measured[cell, name] = future.result()
            print(f"char: {cell} at {name} measured in {measured[cell, name]['seconds']} s", flush=True)

    # Write one Liberty file per corner
    written = []
    for name in corner_names:
        corner = corners[name]
        library_name = f"{PREFIX}{library.liberty_name(corner)}"
        lines = liberty.header(library_name, corner, axes.SLEWS_NS, axes.UNIT_LOADS_PF,
                               constraint_slews=latch.CONSTRAINT_SLEWS_NS, criterion=latch.CRITERION)
        for cell in cells:
            width, height = sizes[cell]
            lines += cell_lines(cell, catalogue[cell], corner, measured.get((cell, name)), round(width * height, 6))
        lines += ["}", ""]
        path = build / "lib" / f"{library_name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines))
        print(f"char: wrote {path}", flush=True)
        written.append(path)
    return written
