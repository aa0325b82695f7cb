"""Study clock gate Liberty for signoff's arcs check"""

import json
import pathlib
import sys
from multiprocessing import Pool
from time import monotonic

import numpy

from char.liberty import header, number, write_table
from study.feedback_length import benches, circuits, jobs, measure
from char.characterise import RunError
from char.spice import SpiceError

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study" / "arcs"
CELL = "rlgstudy__dlclkp_1"
LENGTH = 0.50
CORNER = "tt"
WORKERS = 4

# Axes of the kit's dlclkp_1, in ns and pF
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS = (0.0005, 0.00129781, 0.00336862, 0.00874366, 0.0226952, 0.0589081, 0.152903)
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)

# Liberty tables of GATE and the study cases behind them
CONSTRAINTS = {
    ("setup_rising", "rise_constraint"): "setup_rise",
    ("setup_rising", "fall_constraint"): "setup_fall",
    ("hold_rising", "rise_constraint"): "hold_rise",
    ("hold_rising", "fall_constraint"): "hold_fall",
}

# Leakage states as (when, CLK, GATE, latched q)
LEAKAGE_STATES = (
    ("!CLK&GATE&!GCLK", 0, 1, 1),
    ("!CLK&!GATE&!GCLK", 0, 0, 0),
    ("CLK&GATE&GCLK", 1, 1, 1),
    ("CLK&GATE&!GCLK", 1, 1, 0),
    ("CLK&!GATE&GCLK", 1, 0, 1),
    ("CLK&!GATE&!GCLK", 1, 0, 0),
)

CLOCK_EDGE = benches.CLOCK_EDGE
PERIOD = benches.PERIOD
RAMP = benches.RAMP


class StudyGate(benches.GateBench):
    """GateBench with a GATE slew of its own and the CLK to GCLK arcs."""

    def __init__(self, folder, corner, gate_slew=benches.GATE_SLEW):
        super().__init__(folder, 1, LENGTH, corner, gate_slew=gate_slew)

    def clock_pulse(self, gate):
        """Waveforms of one CLK pulse with GATE held high, held low, or falling while CLK is high."""
        if gate == "falls":
            self.spice.command(benches.ramp_source("vgate", 0, self.vdd, 1, 0, CLOCK_EDGE + PERIOD / 4, benches.GATE_SLEW, self.vdd))
        else:
            level = gate == "high"
            self.spice.command(benches.ramp_source("vgate", 0, self.vdd, level, level, CLOCK_EDGE, benches.GATE_SLEW, self.vdd))
        stop = CLOCK_EDGE + PERIOD / 2 + self.clock_slew * RAMP + benches.TAIL
        return self.transient(stop, ("gclk", "vclk#branch"), step=5e-12)

    def gate_pulse(self, start, width):
        """Waveforms of one GATE pulse of the default slew, its rise at start."""
        ramp = benches.GATE_SLEW * RAMP
        self.spice.command(f"alter @vgate[pulse] = [ 0 {self.vdd:g} {start - ramp / 2:.6g} {ramp:.6g} {ramp:.6g} "
                           f"{width - ramp:.6g} 1e-6 ]")
        return self.transient(start + width + 1.5e-9, ("gclk", "vgate#branch"), step=5e-12)


def edge(time, wave, vdd, after, direction):
    """50% time and 20-80% slew of the first output edge after a moment."""
    found = {}
    for share in (0.2, 0.5, 0.8):
        moments = [moment for moment in measure.crossings(time, wave, share * vdd, direction) if moment >= after]
        if not moments:
            raise measure.MeasureError(f"GCLK makes no {direction} through {share:.0%} of VDD after {after:g} s")
        found[share] = moments[0]
    return found[0.5], abs(found[0.8] - found[0.2])


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    return abs(float(numpy.trapezoid(current[inside], time[inside])))


def clock_arcs():
    """7 x 7 CLK to GCLK tables and the input capacitances."""
    corner = jobs.corner_settings(CORNER)
    vdd = corner["vdd"]
    bench = StudyGate(OUT / "work" / "clock", corner)
    tables = {name: numpy.zeros((len(SLEWS), len(LOADS)))
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    side = numpy.zeros((len(SLEWS), len(LOADS)))

    # Measure rise with GATE high, fall with GATE high or low and keep the slower
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            bench.condition(load, slew * 1e-9)
            ramp = slew * 1e-9 * RAMP
            falling = CLOCK_EDGE + PERIOD / 2 - ramp / 2
            high = bench.clock_pulse("high")
            rise, rise_slew = edge(high["time"], high["gclk"], vdd, CLOCK_EDGE - ramp / 2, "rise")
            falls = [edge(waves["time"], waves["gclk"], vdd, falling, "fall") for waves in (high, bench.clock_pulse("falls"))]
            fall, fall_slew = max(falls)
            tables["cell_rise"][row, column] = (rise - CLOCK_EDGE) * 1e9
            tables["rise_transition"][row, column] = rise_slew * 1e9
            tables["cell_fall"][row, column] = (fall - falling - ramp / 2) * 1e9
            tables["fall_transition"][row, column] = fall_slew * 1e9
            side[row, column] = (falls[1][0] - falls[0][0]) * 1e12
        print(f"arcs: CLK slew {slew:g} ns done after {bench.runs} runs", flush=True)

    # Integrate the input charge of each edge at the least slew and load
    bench.condition(LOADS[0], SLEWS[0] * 1e-9)
    ramp = SLEWS[0] * 1e-9 * RAMP
    charges = {("CLK", "rise"): [], ("CLK", "fall"): [], ("GATE", "rise"): [], ("GATE", "fall"): []}
    for gate in ("high", "low"):
        waves = bench.clock_pulse(gate)
        for direction, start in (("rise", CLOCK_EDGE), ("fall", CLOCK_EDGE + PERIOD / 2)):
            charges["CLK", direction].append(charge(waves["time"], waves["vclk#branch"], start - ramp, start + 1.5e-9))
    for start, width in ((0.5e-9, 1.5e-9), (4e-9, 2e-9)):
        waves = bench.gate_pulse(start, width)
        for direction, moment in (("rise", start), ("fall", start + width)):
            charges["GATE", direction].append(charge(waves["time"], waves["vgate#branch"], moment - 0.1e-9, moment + 0.9e-9))
    capacitance = {f"{pin}/{direction}": sum(found) / len(found) / vdd * 1e12 for (pin, direction), found in charges.items()}
    return {"tables": {name: values.tolist() for name, values in tables.items()}, "capacitance_pf": capacitance,
            "charges": {f"{pin}/{direction}": found for (pin, direction), found in charges.items()},
            "fall_side_state_ps": [float(side.min()), float(side.max())], "runs": bench.runs}


def leakage():
    """Supply power of each static state, at the default gmin and at 1e-15."""
    corner = jobs.corner_settings(CORNER)
    vdd = corner["vdd"]
    lines = []
    for index, (_, clock, gate, latched) in enumerate(LEAKAGE_STATES):
        lines += [f"Vp{index} p{index} 0 {vdd:g}", f"Vc{index} c{index} 0 {clock * vdd:g}", f"Vg{index} g{index} 0 {gate * vdd:g}",
                  f"X{index} c{index} g{index} o{index} p{index} VGND gate_x1",
                  f".nodeset v(x{index}.q)={latched * vdd:g} v(x{index}.s)={(1 - latched) * vdd:g}"]
    text = benches.deck("feedback length study, clock gate leakage states", circuits.clock_gate(1, LENGTH), "\n".join(lines), corner)
    bench = benches.Bench(OUT / "work" / "leakage", text)
    found = {}
    for gmin in ("1e-12", "1e-15"):
        bench.spice.command(f"option gmin={gmin}")
        bench.spice.command("op")
        for index, (when, clock, gate, latched) in enumerate(LEAKAGE_STATES):
            output = float(bench.spice.vector(f"o{index}")[0])
            if (output > vdd / 2) != bool(clock and latched):
                raise measure.MeasureError(f"the operating point of {when} lost its state: GCLK at {output:.3g} V")
            watts = -vdd * float(bench.spice.vector(f"vp{index}#branch")[0])
            found.setdefault(when, {})[gmin] = watts * 1e9
    print("arcs: leakage done", flush=True)
    return {"leakage_nw": found}


def constraints(clock_slew, gate_slew):
    """Setup and hold of GATE by every criterion at one pair of slews."""
    corner = jobs.corner_settings(CORNER)
    name = f"constraints_clk{clock_slew:g}_gate{gate_slew:g}"
    bench = StudyGate(OUT / "work" / name, corner, gate_slew * 1e-9)
    bench.condition(LOADS[0], clock_slew * 1e-9)
    cases = {}
    for case in benches.CASES:
        cases[case] = jobs.search_case(bench, case)
    values = " ".join(f"{case} {found['full']['value'] * 1e12:.1f} ps" for case, found in cases.items())
    print(f"arcs: CLK slew {clock_slew:g} ns, GATE slew {gate_slew:g} ns: {values} after {bench.runs} runs", flush=True)
    return {"clock_slew": clock_slew, "gate_slew": gate_slew, "cases": cases, "runs": bench.runs}


def call(task):
    function, arguments = task
    try:
        return {"task": [function, *arguments], "result": globals()[function](*arguments)}
    except (measure.MeasureError, SpiceError, RunError) as error:
        return {"task": [function, *arguments], "error": str(error)}


def liberty(corner, arcs, found, watts):
    name = f"rlgstudy__{corner['name']}"
    tables = arcs["tables"]
    capacitance = arcs["capacitance_pf"]
    # Take the leakage at gmin 1e-15, because the default gmin carries more than the devices leak
    states = {when: values["1e-15"] for when, values in watts.items()}
    lines = header(name, corner, SLEWS, LOADS, origin=[
        f"{name}: the feedback length study's schematic clock gate (L = {LENGTH:.2f} um feedback), measured in",
        "ngspice by study/feedback_length/arcs_liberty.py. Constraints are the study's full-pulse criterion."])
    lines += [
        '  lu_table_template ("vio_3_3_1") {',
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        '    index_1 ("1, 2, 3");',
        '    index_2 ("1, 2, 3");',
        "  }",
        f'  cell ("{CELL}") {{',
        '    clock_gating_integrated_cell : "latch_posedge";',
        "    area : 0;",
        f"    cell_leakage_power : {number(sum(states.values()) / len(states))};",
    ]
    for when, value in states.items():
        lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]
    lines += ['    pg_pin ("VGND") {', "      pg_type : primary_ground;", '      voltage_name : "VGND";', "    }",
              '    pg_pin ("VPWR") {', "      pg_type : primary_power;", '      voltage_name : "VPWR";', "    }"]

    # Inputs
    for pin, flags in (("CLK", ["clock_gate_clock_pin : true;", "clock : true;"]),
                       ("GATE", ["clock_gate_enable_pin : true;", "clock : false;"])):
        rise, fall = capacitance[f"{pin}/rise"], capacitance[f"{pin}/fall"]
        lines += [f'    pin ("{pin}") {{', *(f"      {flag}" for flag in flags), "      direction : input;",
                  f"      capacitance : {number(max(rise, fall))};", f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};", "      max_transition : 1.5;",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        if pin == "GATE":
            for kind in ("setup_rising", "hold_rising"):
                lines += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind};"]
                for (owner, group), case in CONSTRAINTS.items():
                    if owner == kind:
                        lines += write_table(group, "vio_3_3_1", CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, found[case], 8)
                lines.append("      }")
        lines.append("    }")

    # Output
    most = max(max(map(max, tables["rise_transition"])), max(map(max, tables["fall_transition"])))
    lines += ['    pin ("GCLK") {', "      clock_gate_out_pin : true;", "      direction : output;",
              '      state_function : "(CLK*M0)";', f"      max_capacitance : {number(LOADS[-1])};",
              f"      max_transition : {number(most)};", '      power_down_function : "(!VPWR + VGND)";',
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
              "      timing () {", '        related_pin : "CLK";', "        timing_sense : positive_unate;",
              "        timing_type : combinational;"]
    for group in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += write_table(group, "delay_7x7", SLEWS, LOADS, tables[group], 8)
    lines += ["      }", "    }",
              '    pin ("M0") {', "      direction : internal;", '      internal_node : "M0";',
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }",
              '    statetable ("CLK GATE", "M0") {', '      table : "L L : - : L,L H : - : H,H - : - : N";', "    }",
              "  }", "}", ""]
    return "\n".join(lines)


# Factors by which the rising setup table is stated too long in the variants,
# to find where the arcs check calls a constraint too pessimistic
SETUP_SCALES = (3, 10, 30)

CONFIG = f"""# Study clock gate under signoff's arcs check, written by study/feedback_length/arcs_liberty.py
kind = "models"
kit = "sky130"
name = "{{name}}"

[[corner]]
name = "{CORNER}"
process = "{{process}}"
vdd = {{vdd}}
temp = {{temp}}
lib = ["{{lib}}"]

[library]
cells = ["{CELL}"]
netlist = "build/study/arcs/gate_x1.sp"
"""


def main():
    corner = jobs.corner_settings(CORNER)
    OUT.mkdir(parents=True, exist_ok=True)

    # Write the netlist that signoff includes
    netlist = circuits.clock_gate(1, LENGTH).replace("gate_x1", CELL)
    (OUT / "gate_x1.sp").write_text(f"* study clock gate, X = 1, feedback L = {LENGTH:.2f} um\n{netlist}")

    # Measure on four processes, one ngspice each
    tasks = [("clock_arcs", ()), ("leakage", ())]
    tasks += [("constraints", (clock_slew, gate_slew)) for clock_slew in CONSTRAINT_SLEWS for gate_slew in CONSTRAINT_SLEWS]
    print(f"arcs: {len(tasks)} jobs on {WORKERS} processes", flush=True)
    started = monotonic()
    results, failures = {}, []
    with Pool(WORKERS, maxtasksperchild=1) as pool:
        for done in pool.imap_unordered(call, tasks):
            if "error" in done:
                print(f"arcs: FAILED {done['task']}: {done['error']}", flush=True)
                failures.append(done)
            else:
                results[tuple(done["task"])] = done["result"]
    print(f"arcs: measured in {monotonic() - started:.0f} s", flush=True)
    if failures:
        print(f"arcs: {len(failures)} jobs failed, so no Liberty is written", file=sys.stderr)
        return 1

    # Gather the constraint tables, rows by CLK slew and columns by GATE slew
    found = {case: [[None] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS] for case in CONSTRAINTS.values()}
    for row, clock_slew in enumerate(CONSTRAINT_SLEWS):
        for column, gate_slew in enumerate(CONSTRAINT_SLEWS):
            cases = results["constraints", clock_slew, gate_slew]["cases"]
            for case in found:
                found[case][row][column] = cases[case]["full"]["value"] * 1e9

    # Write the Liberty, the measurements and the configuration
    arcs = results["clock_arcs", ]
    watts = results["leakage", ]["leakage_nw"]
    (OUT / f"study_{CORNER}.lib").write_text(liberty(corner, arcs, found, watts))
    (OUT / "measured.json").write_text(json.dumps({"clock_arcs": arcs, "leakage_nw": watts,
                                                   "constraints": [value for key, value in results.items() if key[0] == "constraints"]}, indent=1))
    settings = {"process": corner["process"], "vdd": number(corner["vdd"]), "temp": number(corner["temp"])}
    (OUT / "study.toml").write_text(CONFIG.format(name="feedback_length_arcs", lib=f"build/study/arcs/study_{CORNER}.lib", **settings))

    # Write the variants whose rising setup is stated too long
    for scale in SETUP_SCALES:
        folder = OUT / f"setup_x{scale}"
        folder.mkdir(exist_ok=True)
        longer = dict(found, setup_rise=[[value * scale for value in row] for row in found["setup_rise"]])
        (folder / f"study_{CORNER}.lib").write_text(liberty(corner, arcs, longer, watts))
        (folder / "study.toml").write_text(CONFIG.format(name=f"feedback_length_arcs_setup_x{scale}",
                                                         lib=f"build/study/arcs/setup_x{scale}/study_{CORNER}.lib", **settings))

    # Report the full-pulse setup against the half-swing one
    print("arcs: CLK slew, GATE slew, setup_rise full and half, setup_fall full and half (ps)")
    for result in sorted((value for key, value in results.items() if key[0] == "constraints"),
                         key=lambda value: (value["clock_slew"], value["gate_slew"])):
        figures = []
        for case in ("setup_rise", "setup_fall"):
            full, half = (result["cases"][case][criterion]["value"] * 1e12 for criterion in ("full", "half"))
            figures.append(f"{full:7.1f} {half:7.1f} ({full / half:.2f})" if half > 0 else f"{full:7.1f} {half:7.1f}")
        print(f"arcs: {result['clock_slew']:5g} {result['gate_slew']:5g}  " + "  ".join(figures))
    print(f"arcs: wrote {(OUT / f'study_{CORNER}.lib').relative_to(ROOT)}, gate_x1.sp and study.toml", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
