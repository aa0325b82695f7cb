"""Latch characterisation on one ngspice instance"""

import json
import pathlib
import time

import numpy

from . import axes, deck, tables, waves
from .library import POWER_PORTS
from .spice import Ngspice

# Constraint tables take the kit's three slews on both pins
CONSTRAINT_SLEWS_NS = (0.01, 0.5, 1.5)

# The one pass criterion of every setup, hold and pulse-width search
SWING = 0.1
PUSH_OUT = 0.1
CRITERION = (
    "Setup, hold and min_pulse_width hold where Q does what D asks with full swing. An edge that Q must "
    f"make ends within {SWING:.0%} of VDD of its new rail, and its 50% point comes no more than "
    f"{PUSH_OUT:.0%} of its delay later than the same edge far from the closing GATE edge (for "
    "min_pulse_width, than after a wide GATE pulse). Where Q must stand, it stays within "
    f"{SWING:.0%} of VDD of its rail. This is the full-pulse criterion of the feedback length study "
    "(90% swing, or within 10% of VDD of the rail) for a latch, whose output has no pulse to keep whole, "
    "so the pulse's width becomes a bound on how late the edge may come.")

# Searches: a coarse pass over a wide bracket for the first grid point, then a
# bracket around each neighbour's value, each bisected over a fixed count of steps
STEPS = 10
COARSE_STEPS = 6
WIDE_NS = 1.0
NEAR_NS = 0.025
WIDENINGS = 4

# Stimulus timing: edges start after LEAD, the state is set by edges of the least slew
LEAD = 50e-12
FAST = axes.SLEWS_NS[0] * 1e-9 * axes.RAMP_PER_SLEW
SETTLE = 0.3e-9
EXTRA_WINDOW = 0.5e-9
MAX_STEP = 5e-12
ARC_STEP = (2e-12, 20e-12)

# Leakage of a stored state: the off stacks' inner nodes settle through leakage
# alone, with a time constant of about a millisecond, so the state is held for
# 10 ms with the gear method, which does not ring on long steps
LEAKAGE_GMIN = deck.LEAKAGE_GMIN
HOLD_STATE = 10e-3


class LatchError(RuntimeError):
    pass


def ramp(slew_ns):
    """The full length in s of a straight ramp of a table slew."""
    return slew_ns * 1e-9 * axes.RAMP_PER_SLEW


# Edges closer than this in time touch, and share their PWL point
TOUCH = 1e-15


def pwl(start_level, edges, vdd):
    """PWL points of a source that starts at a level and moves at each (50% time, level, ramp)."""
    points = [0.0, start_level * vdd]
    level = start_level
    for middle, new, length in edges:
        begin, end = middle - length / 2, middle + length / 2
        if begin < points[-2] - TOUCH:
            raise LatchError(f"an edge at {middle:g} s with a {length:g} s ramp overlaps the one before it")
        if begin > points[-2] + TOUCH:
            points += [begin, level * vdd]
        points += [end, new * vdd]
        level = new
    return points + [1.0, level * vdd]


def arc_window(slew_ns, load_pf, drive):
    """(window, step) in s for one latch arc point.

    The window is an inverter's with time for the latch's inner stages. The step
    follows the output alone, because Q is driven by inner nodes whatever the
    input slew, and is at least 2 ps: at three points at tt, that moved no delay
    or slew by more than 0.1 ps from the inverter's finer step."""
    window, _ = deck.timing(slew_ns, load_pf, drive)
    fastest = 5e-12 + deck.FAST_OHMS * load_pf * 1e-12 / drive
    return window + EXTRA_WINDOW, min(max(fastest / 20, ARC_STEP[0]), ARC_STEP[1])


class Bench:
    """The cell on one ngspice instance, with a PWL source on D and GATE and a capacitor on Q."""

    def __init__(self, folder, cell, corner, netlist, ports, model_library):
        self.vdd = corner["vdd"]
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        connections = [("vpwr" if POWER_PORTS[port] == "power" else "vgnd") if port in POWER_PORTS else port.lower()
                       for port in ports]
        if sorted(port.lower() for port in ports if port not in POWER_PORTS) != ["d", "gate", "q"]:
            raise LatchError(f"{cell}: netlist ports {' '.join(ports)} are not D, GATE and Q with the supplies")
        text = "\n".join([
            f"* {cell} at {corner['name']}, sequential runs of the relatchgen characteriser",
            f".lib {model_library} {corner['process']}",
            f".include {netlist}",
            f".temp {corner['temp']:g}",
            f"vpwr vpwr 0 {self.vdd:g}",
            "vgnd vgnd 0 0",
            "vd d 0 pwl(0 0 1 0)",
            "vgate gate 0 pwl(0 0 1 0)",
            "cq q 0 1f",
            f"xdut {' '.join(connections)} {cell}",
            ".end", ""])
        (self.folder / "deck.sp").write_text(text)
        self.spice = Ngspice()
        self.spice.command("set num_threads=1")
        self.spice.set_kit_mode()
        self.spice.source(self.folder / "deck.sp")
        self.runs = 0

    def sources(self, d_points, gate_points, load_pf):
        self.spice.command("alter @vd[pwl] = [ " + " ".join(f"{value:.9g}" for value in d_points) + " ]")
        self.spice.command("alter @vgate[pwl] = [ " + " ".join(f"{value:.9g}" for value in gate_points) + " ]")
        self.spice.command(f"alter cq = {load_pf * 1e-12:.9g}")

    def transient(self, d_points, gate_points, load_pf, stop, step=MAX_STEP):
        """Run one transient and return time, v(q) and the source currents, freeing the run after."""
        self.sources(d_points, gate_points, load_pf)
        self.spice.command(f"tran {step / 5:.4g} {stop:.9g} 0 {step:.4g}")
        names = {"time": "time", "q": "q", "supply": "vpwr#branch", "ground": "vgnd#branch",
                 "d": "vd#branch", "gate": "vgate#branch"}
        found = {key: self.spice.vector(name) for key, name in names.items()}
        self.spice.command("destroy all")
        if found["time"][-1] < stop * (1 - 1e-6):
            raise LatchError(f"the transient stopped at {found['time'][-1]:g} s of {stop:g} s")
        self.runs += 1
        return found

    def leakage(self, d, gate, q):
        """Supply current in A of one state: by op where GATE sets it, else after holding it for 10 ms."""
        self.spice.command(f"option gmin={LEAKAGE_GMIN:g}")
        if gate:
            if q != d:
                raise LatchError(f"state D={d} GATE=1 Q={q} cannot stand, because the latch is transparent")
            self.sources([0, d * self.vdd, 1, d * self.vdd], [0, self.vdd, 1, self.vdd], 0)
            self.spice.command("op")
            current = -float(self.spice.vector("vpwr#branch")[0])
            level = float(self.spice.vector("q")[0])
        else:
            self.spice.command("option method=gear")
            d_points = pwl(q, [(4 * LEAD, d, FAST)], self.vdd)
            gate_points = pwl(1, [(2 * LEAD, 0, FAST)], self.vdd)
            self.sources(d_points, gate_points, 0)
            self.spice.command(f"tran {HOLD_STATE / 100:g} {HOLD_STATE:g} 0")
            current = -float(self.spice.vector("vpwr#branch")[-1])
            level = float(self.spice.vector("q")[-1])
            self.spice.command("option method=trap")
        self.spice.command("destroy all")
        self.spice.command(f"option gmin={deck.DEFAULT_GMIN:g}")
        if abs(level - q * self.vdd) > SWING * self.vdd:
            raise LatchError(f"state D={d} GATE={gate} Q={q} did not stand: Q is at {level:.3g} V")
        return current


LEAKAGE_STATES = tuple((d, gate, q) for d in (0, 1) for gate in (0, 1) for q in (0, 1) if not gate or d == q)


def edge_quantities(run, vdd, pin, edge, start, stop, output_edge):
    """Delay, slew, charges and end level of the output edge that an input edge makes inside [start, stop]."""
    time_, q = run["time"], run["q"]

    def inside(wave, level, direction, what):
        moments = [moment for moment in waves.crossings(time_, wave, level, direction) if start <= moment <= stop]
        if not moments:
            raise LatchError(f"{what} does not {direction} through {level:.3g} V between {start:g} and {stop:g} s")
        return moments

    trigger = inside(run[pin + "_level"], vdd / 2, edge, pin.upper())[0]
    middle = inside(q, vdd / 2, output_edge, "Q")[-1]
    first, second = (0.2, 0.8) if output_edge == "rise" else (0.8, 0.2)
    transition = inside(q, second * vdd, output_edge, "Q")[-1] - inside(q, first * vdd, output_edge, "Q")[-1]
    return {"delay": middle - trigger, "slew": transition,
            "supply": waves.integral(time_, run["supply"], start, stop),
            "ground": waves.integral(time_, run["ground"], start, stop),
            "input": waves.integral(time_, run[pin], start, stop),
            "end": waves.value_at(time_, q, stop - run["step"])}


def as_point(first, second):
    """The quantities of two edges under the names that tables.arc_tables reads."""
    point = {}
    for number, edge in ((1, first), (2, second)):
        for name, value in edge.items():
            point[f"{name}{number}"] = value
    return point


def with_levels(run, d_points, gate_points):
    """Add the D and GATE voltages of a run from their PWL points."""
    run["d_level"] = numpy.interp(run["time"], d_points[0::2], d_points[1::2])
    run["gate_level"] = numpy.interp(run["time"], gate_points[0::2], gate_points[1::2])
    return run


def follows(time_, q, vdd, edge, moment, reference):
    """The criterion for an edge that Q must make: full swing, and late by no more than the push-out."""
    new = 1 if edge == "rise" else 0
    if abs(waves.check(time_, q)[1][-1] - new * vdd) > SWING * vdd:
        return False
    moments = [value for value in waves.crossings(time_, q, vdd / 2, edge) if value >= moment]
    return bool(moments) and bool(moments[-1] - moment <= (1 + PUSH_OUT) * reference)


def stands(time_, q, vdd, edge):
    """The criterion for an output that must stand at the level it held before the data moved."""
    old = 0 if edge == "rise" else 1
    time_, q = waves.check(time_, q)
    return bool(waves.excursion(time_, q, old * vdd, time_[0], time_[-1]) <= SWING * vdd)


class Latch:
    """Every measurement of one latch at one corner."""

    def __init__(self, bench, drive):
        self.bench = bench
        self.vdd = bench.vdd
        self.drive = drive
        self.least_load = axes.loads_pf(drive)[0]
        self.references = {}

    # Tables of the arcs and the input pins

    def d_arc(self, slew_ns, load_pf):
        """D rises then falls with GATE high: Q follows both ways."""
        window, step = arc_window(slew_ns, load_pf, self.drive)
        length = ramp(slew_ns)
        start = deck.START_S
        d_points = pwl(0, [(start + length / 2, 1, length), (start + window + length / 2, 0, length)], self.vdd)
        gate_points = [0, self.vdd, 1, self.vdd]
        run = self.run(d_points, gate_points, load_pf, start + 2 * window, step)
        run["step"] = step
        rise = edge_quantities(run, self.vdd, "d", "rise", start, start + window, "rise")
        fall = edge_quantities(run, self.vdd, "d", "fall", start + window, run["time"][-1], "fall")
        return as_point(rise, fall)

    def gate_arc(self, slew_ns, load_pf):
        """GATE opens onto a new D twice: once Q rises, once it falls."""
        window, step = arc_window(slew_ns, load_pf, self.drive)
        length = ramp(slew_ns)
        first = 6 * LEAD
        second = first + window + 6 * LEAD
        gate_points = pwl(1, [(LEAD, 0, FAST), (first + length / 2, 1, length),
                              (first + window + LEAD, 0, FAST), (second + length / 2, 1, length)], self.vdd)
        d_points = pwl(0, [(3 * LEAD, 1, FAST), (first + window + 3 * LEAD, 0, FAST)], self.vdd)
        run = self.run(d_points, gate_points, load_pf, second + window, step)
        run["step"] = step
        rise = edge_quantities(run, self.vdd, "gate", "rise", first, first + window, "rise")
        fall = edge_quantities(run, self.vdd, "gate", "rise", second, run["time"][-1], "fall")
        return as_point(rise, fall)

    def pin_energy(self, pin, slew_ns, level):
        """One input rises and falls while Q stands at level; returns the charges of both edges."""
        window, step = arc_window(slew_ns, self.least_load, self.drive)
        length = ramp(slew_ns)
        start = 6 * LEAD
        toggle = [(start + length / 2, 1, length), (start + window + length / 2, 0, length)]
        if pin == "gate":
            # D stands at Q's level, so GATE opens and closes on the stored value
            d_points = [0, level * self.vdd, 1, level * self.vdd]
            gate_points = pwl(1, [(LEAD, 0, FAST)] + toggle, self.vdd)
        else:
            # GATE closes on Q's level before D toggles
            d_points = pwl(level, [(3 * LEAD, 0, FAST)] + toggle if level else toggle, self.vdd)
            gate_points = pwl(1, [(LEAD, 0, FAST)], self.vdd)
        stop = start + 2 * window
        run = self.run(d_points, gate_points, self.least_load, stop, step)
        stop = run["time"][-1]
        moved = waves.excursion(run["time"], run["q"], level * self.vdd, start, stop)
        if moved > SWING * self.vdd:
            raise LatchError(f"Q moved by {moved:.3g} V while {pin.upper()} toggled with Q held at {level}")
        charges = []
        for begin, end in ((start, start + window), (start + window, stop)):
            charges.append({"supply": waves.integral(run["time"], run["supply"], begin, end),
                            "ground": waves.integral(run["time"], run["ground"], begin, end),
                            "input": waves.integral(run["time"], run[pin], begin, end), "window": window})
        return charges

    def run(self, d_points, gate_points, load_pf, stop, step=MAX_STEP):
        return with_levels(self.bench.transient(d_points, gate_points, load_pf, stop, step), d_points, gate_points)

    # Constraint runs

    def setup_run(self, edge, offset, gate_slew, d_slew):
        """D moves offset s before the closing GATE edge; returns (time of D's 50% point, run)."""
        old = 0 if edge == "rise" else 1
        d_ramp, gate_ramp = ramp(d_slew), ramp(gate_slew)
        closing = LEAD + max(d_ramp / 2 + offset, gate_ramp / 2)
        moved = closing - offset
        d_points = pwl(old, [(moved, 1 - old, d_ramp)], self.vdd)
        gate_points = pwl(1, [(closing, 0, gate_ramp)], self.vdd)
        stop = max(moved + d_ramp / 2, closing + gate_ramp / 2) + self.settle(d_slew)
        return moved, self.run(d_points, gate_points, self.least_load, stop)

    def hold_run(self, edge, offset, gate_slew, d_slew):
        """D moves offset s after the closing GATE edge, which is a setup run of -offset."""
        return self.setup_run(edge, -offset, gate_slew, d_slew)[1]

    def pulse_run(self, edge, width, gate_slew):
        """GATE closes on the old level, D moves, then a GATE pulse of width at half swing writes it."""
        old = 0 if edge == "rise" else 1
        gate_ramp = ramp(gate_slew)
        if width < gate_ramp:
            raise LatchError(f"a GATE pulse of {width:g} s cannot reach the rail with a {gate_ramp:g} s ramp")
        opening = 6 * LEAD + gate_ramp / 2
        gate_points = pwl(1, [(LEAD, 0, FAST), (opening, 1, gate_ramp), (opening + width, 0, gate_ramp)], self.vdd)
        d_points = pwl(old, [(3 * LEAD, 1 - old, FAST)], self.vdd)
        stop = opening + width + gate_ramp / 2 + self.settle(CONSTRAINT_SLEWS_NS[0])
        return opening, self.run(d_points, gate_points, self.least_load, stop)

    def settle(self, d_slew):
        """Time after the last input edge for Q to show its outcome."""
        reference = max(self.reference("rise", d_slew), self.reference("fall", d_slew))
        return 3 * reference + SETTLE

    def reference(self, edge, d_slew):
        """D to Q delay with D far ahead of the closing GATE edge, at the least load."""
        key = ("d", edge, d_slew)
        if key not in self.references:
            old = 0 if edge == "rise" else 1
            d_ramp = ramp(d_slew)
            moved = LEAD + d_ramp / 2
            d_points = pwl(old, [(moved, 1 - old, d_ramp)], self.vdd)
            stop = moved + d_ramp / 2 + 2e-9
            run = self.run(d_points, [0, self.vdd, 1, self.vdd], self.least_load, stop)
            self.references[key] = self.delay(run, edge, moved, f"D {edge} with GATE high")
        return self.references[key]

    def pulse_reference(self, edge, gate_slew):
        """GATE to Q delay of a pulse far wider than the write needs."""
        key = ("gate", edge, gate_slew)
        if key not in self.references:
            opening, run = self.pulse_run(edge, ramp(gate_slew) + 2e-9, gate_slew)
            self.references[key] = self.delay(run, edge, opening, f"a wide GATE pulse writing {edge}")
        return self.references[key]

    def delay(self, run, edge, moment, what):
        try:
            crossing = waves.last_crossing(run["time"], run["q"], self.vdd / 2, edge, moment)
        except waves.WaveError as error:
            raise LatchError(f"{what}: {error}") from None
        if crossing <= moment:
            raise LatchError(f"{what}: Q crossed half swing before its input")
        return crossing - moment

    def setup_passes(self, edge, gate_slew, d_slew):
        def passes(offset):
            moved, run = self.setup_run(edge, offset, gate_slew, d_slew)
            return follows(run["time"], run["q"], self.vdd, edge, moved, self.reference(edge, d_slew))
        return passes

    def hold_passes(self, edge, gate_slew, d_slew):
        def passes(offset):
            run = self.hold_run(edge, offset, gate_slew, d_slew)
            return stands(run["time"], run["q"], self.vdd, edge)
        return passes

    def pulse_passes(self, edge, gate_slew):
        def passes(width):
            opening, run = self.pulse_run(edge, width, gate_slew)
            return follows(run["time"], run["q"], self.vdd, edge, opening, self.pulse_reference(edge, gate_slew))
        return passes


def least_pass(passes, guess, half_width, steps, what, floor=None):
    """The least passing value near guess: a bracket around it, widened if it holds no boundary, then bisected.

    Passing lies above the boundary. floor, where given, is the least value that can be tried."""
    known = {}

    def judged(value):
        if value not in known:
            known[value] = passes(value)
        return known[value]

    low, high = guess - half_width, guess + half_width
    if floor is not None:
        low = max(low, floor)
        if judged(floor):
            return floor
    for _ in range(WIDENINGS + 1):
        low_passes, high_passes = judged(low), judged(high)
        if high_passes and not low_passes:
            return waves.bisect(judged, low, high, steps)[1]
        half_width *= 2
        if low_passes:
            low, high = low - 2 * half_width, low
            if floor is not None:
                low = max(low, floor)
        else:
            low, high = high, high + 2 * half_width
    raise LatchError(f"{what}: no boundary between {low:g} and {high:g} s after {WIDENINGS} widenings")


def search_grid(make_passes, gate_slews, d_slews, what, floor=None):
    """Search a grid of GATE and D slews, each point from the bracket of its neighbour.

    The first point takes its bracket from a coarse search over a wide range."""
    values = [[None] * len(d_slews) for _ in gate_slews]
    for i, gate_slew in enumerate(gate_slews):
        for j, d_slew in enumerate(d_slews):
            passes = make_passes(gate_slew, d_slew)
            where = f"{what} at GATE slew {gate_slew:g} ns, D slew {d_slew:g} ns"
            floors = floor(gate_slew) if floor else None
            if i == 0 and j == 0:
                rough = least_pass(passes, 0.0 if floors is None else floors + WIDE_NS * 1e-9,
                                   WIDE_NS * 1e-9, COARSE_STEPS, where, floors)
                guess, half = rough, 2 * WIDE_NS * 1e-9 / 2 ** COARSE_STEPS + NEAR_NS * 1e-9
            else:
                near_i, near_j = (i, j - 1) if j > 0 else (i - 1, j)
                guess = values[near_i][near_j]
                half = NEAR_NS * 1e-9 + (abs(ramp(gate_slew) - ramp(gate_slews[near_i]))
                                         + abs(ramp(d_slew) - ramp(d_slews[near_j]))) / 2
            values[i][j] = least_pass(passes, guess, half, STEPS, where, floors)
    return values


def check_axes(slews, loads, constraint_slews, drive):
    """Refuse an axis that leaves the tables' range."""
    axes.check_axis(slews, axes.SLEWS_NS[0], axes.SLEWS_NS[-1], "slew")
    axes.check_axis(loads, 0, axes.loads_pf(drive)[-1], "load")
    axes.check_axis(constraint_slews, axes.SLEWS_NS[0], axes.SLEWS_NS[-1], "constraint slew")


def measure(cell, entry, corner, netlist, ports, model_library, folder):
    """Every figure of a latch at one corner, as a dict that json can hold."""
    started = time.monotonic()
    drive = entry["drive"]
    slews = list(axes.SLEWS_NS)
    loads = list(axes.loads_pf(drive))
    constraint_slews = list(CONSTRAINT_SLEWS_NS)
    check_axes(slews, loads, constraint_slews, drive)
    bench = Bench(folder, cell, corner, netlist, ports, model_library)
    latch = Latch(bench, drive)
    found = {"cell": cell, "corner": corner["name"], "slews": slews, "loads": loads,
             "constraint_slews": constraint_slews, "criterion": CRITERION}

    def report(step):
        print(f"char: {cell} at {corner['name']}: {step} after {bench.runs} runs, "
              f"{time.monotonic() - started:.0f} s", flush=True)

    # Leakage in every state the latch can hold
    found["leakage"] = [{"D": d, "GATE": gate, "Q": q, "amperes": bench.leakage(d, gate, q)}
                        for d, gate, q in LEAKAGE_STATES]
    report("leakage")

    # Delay tables of D to Q (GATE high) and GATE to Q (GATE opening onto a new D)
    found["arcs"] = {}
    for name, method in (("D", latch.d_arc), ("GATE", latch.gate_arc)):
        found["arcs"][name] = [[method(slew, load) for load in loads] for slew in slews]
        report(f"{name} to Q tables")

    # Energy and charge of each input toggling while Q stands, at both stored levels
    found["pins"] = {}
    for pin in ("d", "gate"):
        found["pins"][pin.upper()] = [[latch.pin_energy(pin, slew, level) for level in (0, 1)] for slew in slews]
    report("input pin energy")

    # Setup and hold of D to the closing GATE edge, and the least GATE pulse
    found["constraints"] = {}
    for edge in ("rise", "fall"):
        found["constraints"][f"setup_{edge}"] = search_grid(
            lambda gate_slew, d_slew, edge=edge: latch.setup_passes(edge, gate_slew, d_slew),
            constraint_slews, constraint_slews, f"setup of D {edge}")
        report(f"setup of D {edge}")
        found["constraints"][f"hold_{edge}"] = search_grid(
            lambda gate_slew, d_slew, edge=edge: latch.hold_passes(edge, gate_slew, d_slew),
            constraint_slews, constraint_slews, f"hold of D {edge}")
        report(f"hold of D {edge}")
        found["constraints"][f"pulse_{edge}"] = [row[0] for row in search_grid(
            lambda gate_slew, d_slew, edge=edge: latch.pulse_passes(edge, gate_slew),
            constraint_slews, constraint_slews[:1], f"GATE pulse writing {edge}",
            floor=lambda gate_slew: ramp(gate_slew))]
        report(f"GATE pulse writing {edge}")
    found["references"] = {" ".join(str(part) for part in key): value for key, value in latch.references.items()}
    found["runs"] = bench.runs
    found["seconds"] = round(time.monotonic() - started, 1)
    (pathlib.Path(folder) / "measured.json").write_text(json.dumps(found, indent=1))
    return found


EDGE_NAMES = ("delay", "slew", "supply", "ground", "input", "end")
CHARGE_NAMES = ("supply", "ground", "input", "window")
CONSTRAINT_NAMES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
        raise LatchError(f"{what} is {value!r}, not a number")
    return value


def _shape(value, sizes, what):
    """Refuse a nested list whose lengths differ from sizes."""
    if not sizes:
        return
    if not isinstance(value, list) or len(value) != sizes[0]:
        raise LatchError(f"{what} does not hold {sizes[0]} entries")
    for number, item in enumerate(value):
        _shape(item, sizes[1:], f"{what} [{number}]")


def check_measured(found, drive):
    """Refuse measurements with a missing, garbled or misshapen figure, or axes past the tables."""
    try:
        slews, loads, constraint_slews = found["slews"], found["loads"], found["constraint_slews"]
        check_axes(slews, loads, constraint_slews, drive)
        states = {(state["D"], state["GATE"], state["Q"]) for state in found["leakage"]}
        if states != set(LEAKAGE_STATES):
            raise LatchError(f"the leakage states {sorted(states)} are not the {len(LEAKAGE_STATES)} the latch can hold")
        for state in found["leakage"]:
            _finite(state["amperes"], f"leakage of D={state['D']} GATE={state['GATE']} Q={state['Q']}")
        for pin in ("D", "GATE"):
            _shape(found["arcs"][pin], [len(slews), len(loads)], f"{pin} to Q points")
            for row in found["arcs"][pin]:
                for point in row:
                    for name in EDGE_NAMES:
                        for number in (1, 2):
                            _finite(point[f"{name}{number}"], f"{name}{number} of {pin} to Q")
            _shape(found["pins"][pin], [len(slews), 2, 2], f"{pin} toggles")
            for levels in found["pins"][pin]:
                for edges in levels:
                    for edge in edges:
                        for name in CHARGE_NAMES:
                            _finite(edge[name], f"{name} of a {pin} toggle")
        size = len(constraint_slews)
        for name in CONSTRAINT_NAMES:
            _shape(found["constraints"][name], [size, size], name)
            for row in found["constraints"][name]:
                for value in row:
                    _finite(value, name)
        for name in ("pulse_rise", "pulse_fall"):
            _shape(found["constraints"][name], [size], name)
            for value in found["constraints"][name]:
                _finite(value, name)
    except (KeyError, TypeError) as error:
        raise LatchError(f"the measurements lack {error}") from None
    except axes.AxisError as error:
        raise LatchError(str(error)) from None


def pin_tables(runs, vdd, leakage_w):
    """Energy per slew of an input toggling with Q standing, and its capacitance at the middle slew.

    runs[i] holds both stored levels, each a rising and a falling edge; every figure keeps the greater level."""
    rise, fall = [], []
    for levels in runs:
        energies = []
        for edges in levels:
            energies.append([tables.internal_energy(edge["supply"], edge["ground"], vdd, leakage_w,
                                                    edge["window"]) * 1e12 for edge in edges])
        rise.append(max(energy[0] for energy in energies))
        fall.append(max(energy[1] for energy in energies))
    middle = runs[len(runs) // 2]
    capacitance = {"rise": max(-edges[0]["input"] for edges in middle) / vdd * 1e12,
                   "fall": max(edges[1]["input"] for edges in middle) / vdd * 1e12}
    return rise, fall, capacitance


def liberty_data(found, entry, vdd):
    """The figures of liberty.latch_cell from one corner's measurements."""
    drive = entry["drive"]
    check_measured(found, drive)
    slews, loads = found["slews"], found["loads"]
    if entry["inputs"] != ["D", "GATE"] or entry["outputs"] != ["Q"]:
        raise LatchError(f"a latch transparent while GATE is high has inputs D and GATE and output Q, "
                         f"not {entry['inputs']} and {entry['outputs']}")
    data_pin, enable = entry["inputs"]
    output = entry["outputs"][0]
    leakage = [(f"{'' if state['D'] else '!'}{data_pin}&{'' if state['GATE'] else '!'}{enable}&"
                f"{'' if state['Q'] else '!'}{output}", vdd * state["amperes"] * 1e9) for state in found["leakage"]]
    mean_leakage_w = sum(value for _, value in leakage) / len(leakage) * 1e-9

    # Arc tables of D and GATE to Q, on the latch's own windows
    arcs, capacitance = [], {}
    for related, sense, kind in ((data_pin, "positive_unate", "combinational"), (enable, "non_unate", "rising_edge")):
        arc = {"input": related, "output": output, "sense": "positive_unate"}
        try:
            made, capacitance[related] = tables.arc_tables(arc, found["arcs"][related], slews, loads, vdd, drive,
                                                           mean_leakage_w, arc_window)
        except tables.TableError as error:
            raise LatchError(f"{related} to {output}: {error}") from None
        arcs.append((related, sense, kind, made))
    transitions = [value for *_, made in arcs for name in ("rise_transition", "fall_transition")
                   for row in made[name] for value in row]

    # Inputs: energy with Q standing, the greater capacitance of every measurement, constraints in ns
    constraints = found["constraints"]
    inputs = []
    for pin in (data_pin, enable):
        rise, fall, standing = pin_tables(found["pins"][pin], vdd, mean_leakage_w)
        rise_c, fall_c = standing["rise"], standing["fall"]
        if pin == data_pin:
            rise_c, fall_c = max(rise_c, capacitance[pin]["rise"]), max(fall_c, capacitance[pin]["fall"])
        entry_pin = {"name": pin, "rise": rise_c, "fall": fall_c, "rise_power": rise, "fall_power": fall}
        if pin == data_pin:
            entry_pin["when"] = f"!{enable}"
            entry_pin["constraints"] = [
                (f"{kind}_falling", [[value * 1e9 for value in row] for row in constraints[f"{kind}_rise"]],
                 [[value * 1e9 for value in row] for row in constraints[f"{kind}_fall"]]) for kind in ("setup", "hold")]
        else:
            entry_pin["min_pulse_width_high"] = [max(rise_w, fall_w) * 1e9 for rise_w, fall_w in
                                                 zip(constraints["pulse_rise"], constraints["pulse_fall"])]
        inputs.append(entry_pin)
    return {"leakage": leakage, "latch": (enable, data_pin), "power_pins": list(POWER_PORTS),
            "slews": slews, "constraint_slews": found["constraint_slews"], "inputs": inputs,
            "output": {"name": output, "loads": loads, "max_capacitance": loads[-1],
                       "max_transition": max(transitions), "arcs": arcs}}
