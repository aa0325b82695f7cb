"""ngspice decks for combinational cells"""

import itertools

from . import axes, logic
from .library import POWER_PORTS

# Drive resistance bounds per finger, for window and step sizing only
FAST_OHMS = 2.0e3
SLOW_OHMS = 16.0e3

START_S = 20e-12
DEFAULT_GMIN = 1e-12
LEAKAGE_GMIN = 1e-15
QUANTITIES = ("delay1", "slew1", "delay2", "slew2", "supply1", "ground1", "input1",
              "supply2", "ground2", "input2", "end1", "end2")


class DeckError(ValueError):
    pass


def arcs(entry):
    """Return every arc of a cell: input, output, side state and sense."""
    found = []
    for output in entry["outputs"]:
        tree = logic.parse(entry["function"][output])
        for pin in entry["inputs"]:
            for side, sense in logic.side_states(tree, entry["inputs"], pin):
                found.append({"input": pin, "output": output, "side": side, "sense": sense})
    return found


def output_edges(sense):
    """Return the output edges that the input's rising and falling edges make."""
    if sense == "negative_unate":
        return "fall", "rise"
    if sense == "positive_unate":
        return "rise", "fall"
    raise DeckError(f"sense {sense!r} is not measured by a single edge")


def leakage_states(entry):
    """Return every input state of a cell as a dict of levels."""
    pins = entry["inputs"]
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]


def timing(slew_ns, load_pf, drive):
    """Return (window, step) in s for one point: the window holds one edge and its settling."""
    ramp = slew_ns * 1e-9 * axes.RAMP_PER_SLEW
    load = load_pf * 1e-12
    fastest = 5e-12 + 0.03 * ramp + FAST_OHMS * load / drive
    slowest = 20e-12 + 0.15 * ramp + SLOW_OHMS * load / drive
    window = ramp + 50e-12 + 5 * slowest
    step = min(max(fastest / 20, 0.2e-12), 20e-12)
    return window, step


def _vector(name, values):
    return f"compose {name} values " + " ".join(f"{value:.6e}" for value in values)


def _node(pin):
    return pin.lower()


def text(cell, entry, corner, netlist, ports, model_lib, slews, loads):
    """Return the deck that measures every arc, capacitance and leakage of a cell at a corner."""
    # Refuse axes past the tables and a netlist with other ports
    drive = entry["drive"]
    vdd = corner["vdd"]
    axes.check_axis(slews, axes.SLEWS_NS[0], axes.SLEWS_NS[-1], "slew")
    axes.check_axis(loads, 0, axes.loads_pf(drive)[-1], "load")
    pins = set(entry["inputs"]) | set(entry["outputs"]) | set(POWER_PORTS)
    if set(ports) != pins:
        raise DeckError(f"{cell}: netlist ports {' '.join(ports)} differ from the catalogue's {' '.join(sorted(pins))}")
    connections = []
    for port in ports:
        if port in POWER_PORTS:
            connections.append("vpwr" if POWER_PORTS[port] == "power" else "vgnd")
        else:
            connections.append(_node(port))

    # Load the models once, then the cell with a source on each input and a load on each output
    lines = [
        f"* {cell} at {corner['name']}, written by the relatchgen characteriser",
        f".lib {model_lib} {corner['process']}",
        f".include {netlist}",
        f".temp {corner['temp']:g}",
        f"vpwr vpwr 0 {vdd:g}",
        "vgnd vgnd 0 0",
    ]
    for pin in entry["inputs"]:
        lines.append(f"v{_node(pin)} {_node(pin)} 0 pulse(0 0 0 1p 1p 1n 2n)")
    for pin in entry["outputs"]:
        lines.append(f"c{_node(pin)} {_node(pin)} 0 1f")
    lines.append(f"xdut {' '.join(connections)} {cell}")

    control = [".control", "set num_threads=1", 'echo "MODE $ngbehavior"', f"let vdd = {vdd:g}",
               f"let half = {vdd / 2:g}", f"let low = {0.2 * vdd:g}", f"let high = {0.8 * vdd:g}", f"let start = {START_S:g}"]

    # Measure leakage in every input state, with gmin far below the devices' own leakage
    control.append(f"option gmin={LEAKAGE_GMIN:g}")
    for number, state in enumerate(leakage_states(entry)):
        for pin, level in state.items():
            control.append(f"alter @v{_node(pin)}[pulse] = [ {level * vdd:g} {level * vdd:g} 0 1p 1p 1n 2n ]")
        control += ["op", "let leak = -i(vpwr)", f'echo "LEAKAGE {number} $&leak"', "destroy all", "setplot const"]

    control.append(f"option gmin={DEFAULT_GMIN:g}")

    # Measure both edges of every arc at each slew and load
    ramps = [slew * 1e-9 * axes.RAMP_PER_SLEW for slew in slews]
    windows, steps = [], []
    for slew in slews:
        for load in loads:
            window, step = timing(slew, load, drive)
            windows.append(window)
            steps.append(step)
    control += [_vector("ramps", ramps), _vector("loads", [load * 1e-12 for load in loads]),
                _vector("windows", windows), _vector("steps", steps)]
    for number, arc in enumerate(arcs(entry)):
        pin, out = _node(arc["input"]), _node(arc["output"])
        first, second = output_edges(arc["sense"])
        thresholds = {"rise": ("low", "high"), "fall": ("high", "low")}
        control.append(f"* arc {number}: {arc['input']} to {arc['output']}, {arc['sense']}")
        for side, level in arc["side"].items():
            control.append(f"alter @v{_node(side)}[pulse] = [ {level * vdd:g} {level * vdd:g} 0 1p 1p 1n 2n ]")
        control += [
            "let i = 0",
            f"while i < {len(slews)}",
            "  let j = 0",
            f"  while j < {len(loads)}",
            f"    let k = i * {len(loads)} + j",
            "    let ramp = ramps[i]",
            "    let load = loads[j]",
            "    let window = windows[k]",
            "    let step = steps[k]",
            "    let width = window - ramp",
            "    let second = start + window",
            "    let stop = second + window",
            "    let at1 = second - step",
            "    let at2 = stop - step",
            f"    alter @v{pin}[pulse] = [ 0 $&vdd $&start $&ramp $&ramp $&width 1 ]",
        ]
        for output in entry["outputs"]:
            control.append(f"    alter c{_node(output)} = $&load")
        first_from, first_to = thresholds[first]
        second_from, second_to = thresholds[second]
        control += [
            "    tran $&step $&stop 0 $&step",
            f"    meas tran delay1 trig v({pin}) val=$&half rise=1 targ v({out}) val=$&half {first}=1",
            f"    meas tran slew1 trig v({out}) val=$&{first_from} {first}=1 targ v({out}) val=$&{first_to} {first}=1",
            f"    meas tran delay2 trig v({pin}) val=$&half fall=1 targ v({out}) val=$&half {second}=1",
            f"    meas tran slew2 trig v({out}) val=$&{second_from} {second}=1 targ v({out}) val=$&{second_to} {second}=1",
            "    meas tran supply1 integ i(vpwr) from=$&start to=$&second",
            "    meas tran ground1 integ i(vgnd) from=$&start to=$&second",
            f"    meas tran input1 integ i(v{pin}) from=$&start to=$&second",
            "    meas tran supply2 integ i(vpwr) from=$&second to=$&stop",
            "    meas tran ground2 integ i(vgnd) from=$&second to=$&stop",
            f"    meas tran input2 integ i(v{pin}) from=$&second to=$&stop",
            f"    meas tran end1 find v({out}) at=$&at1",
            f"    meas tran end2 find v({out}) at=$&at2",
            f'    echo "ARC {number} $&i $&j ' + " ".join(f"{name}=$&{name}" for name in QUANTITIES) + '"',
            "    destroy all",
            "    setplot const",
            "    let j = j + 1",
            "  end",
            "  let i = i + 1",
            "end",
        ]
    control += ['echo "DONE"', "quit", ".endc"]
    return "\n".join(lines + control + [".end", ""])
