"""Tables and rule verdicts of the clock gate study"""

import json
import subprocess

from study.clock_gate import jobs, measure, netlists

HERE = netlists.ROOT / "study" / "clock_gate"
COLUMNS = {("ours", "node"): "ours, 0.5 fF a net", ("ours", "drawn"): "ours, drawn latch wiring",
           ("kit", "extracted"): "kit, extracted"}


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=netlists.ROOT, capture_output=True, text=True)
    if found.returncode:
        raise measure.WaveError("git cannot name the commit")
    return found.stdout.strip()


def drives(source):
    return jobs.KIT_DRIVES if source == "kit" else netlists.DRIVES


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def clock_load(gates):
    """C(CLK) per X at each corner and GATE state, with its spread over X."""
    rows, verdicts = [], {}
    for source, wiring in jobs.SOURCES:
        worst = 0.0
        for corner in jobs.CORNERS:
            for state in ("high", "low"):
                values = [gates[(source, wiring, drive, corner)]["clock_capacitance"][state] for drive in drives(source)]
                spread = measure.spread(values)
                worst = max(worst, spread)
                shown = dict(zip(drives(source), values))
                rows.append([COLUMNS[(source, wiring)], corner, state,
                             *(f"{shown[drive] * 1e15:.2f}" if drive in shown else "-" for drive in netlists.DRIVES),
                             f"{spread * 100:.1f}"])
        verdicts[f"{source}_{wiring}"] = {"worst_spread_pct": worst * 100, "met": worst <= measure.SPREAD_LIMIT}
    return rows, verdicts


def pulses(gates):
    rows, verdicts, limits = [], {}, []
    for source, wiring in jobs.SOURCES:
        points = []
        for drive in drives(source):
            row = [COLUMNS[(source, wiring)], drive]
            for corner in jobs.CORNERS:
                found = gates[(source, wiring, drive, corner)]
                entry = measure.worst(found["pulses"], "ratio")
                points.append({**entry, "drive": drive, "corner": corner})
                row.append(f"{entry['ratio']:.4f}")
                limits += [{**limit, "drive": drive, "corner": corner, "column": COLUMNS[(source, wiring)]}
                           for limit in found["load_limits"]]
            rows.append(row)
        worst = measure.worst(points, "ratio")
        verdicts[f"{source}_{wiring}"] = {**worst, "met": worst["ratio"] >= measure.PULSE_LIMIT}
    return rows, verdicts, limits


def constraints(found):
    rows, verdicts = [], {}
    for source, wiring, allowance in jobs.CONSTRAINTS:
        worst = None
        for corner in jobs.SETUP_CORNERS:
            x1, x4 = (found[(source, wiring, drive, corner, allowance)]["constraints"] for drive in jobs.SETUP_DRIVES)
            for low, high in zip(x1, x4):
                for case in low["cases"]:
                    first, second = low["cases"][case]["value"], high["cases"][case]["value"]
                    if first is None or second is None:
                        growth = None
                        text = "no offset passes"
                    else:
                        growth = measure.setup_growth(first, second)
                        text = f"{growth * 100:+.1f}"
                        if worst is None or growth > worst["growth"]:
                            worst = {"growth": growth, "corner": corner, "case": case,
                                     "x1_load_pf": low["load_pf"], "x4_load_pf": high["load_pf"]}
                    rows.append([COLUMNS[(source, wiring)], f"{allowance * 100:g}%", corner,
                                 f"{low['load_pf']:g} / {high['load_pf']:g}", case,
                                 "-" if first is None else f"{first * 1e12:.1f}",
                                 "-" if second is None else f"{second * 1e12:.1f}", text])
        key = f"{source}_{wiring}" + (f"_allowance" if allowance else "")
        verdicts[key] = {**(worst or {}), "met": worst is not None and worst["growth"] <= measure.SETUP_GROWTH_LIMIT}
    return rows, verdicts


def rings(found):
    rows, verdicts = [], {}
    for variant in jobs.RINGS:
        errors = []
        for corner in jobs.RING_CORNERS:
            result = found[(variant, corner)]
            errors.append(result["change_pct"])
            rows.append([variant, corner, f"{result['period_stepup_ps']:.1f}", f"{result['period_reference_ps']:.1f}",
                         f"{result['change_pct']:+.2f}"])
        if variant.startswith("half"):
            met = min(abs(error) for error in errors) > measure.FAULT_LIMIT
        elif variant.startswith("ours"):
            met = max(abs(error) for error in errors) <= measure.RING_LIMIT
        else:
            met = None
        verdicts[variant] = {"errors_pct": errors, "met": met}
    return rows, verdicts


def fo3(gates):
    rows, figures = [], {}
    for source, wiring in jobs.SOURCES:
        for drive in drives(source):
            delay = {corner: (gates[(source, wiring, drive, corner)]["fo3"]["rise"]
                              + gates[(source, wiring, drive, corner)]["fo3"]["fall"]) / 2 for corner in jobs.CORNERS}
            typical = gates[(source, wiring, drive, "tt")]["fo3"]
            ratio = delay["ss"] / delay["ff"]
            figures[f"{source}_{wiring}_x{drive}"] = {"delay_tt_ps": delay["tt"] * 1e12, "ss_over_ff": ratio,
                                                      "energy_high_fj": typical["energy_high"] * 1e15,
                                                      "energy_low_fj": typical["energy_low"] * 1e15}
            rows.append([COLUMNS[(source, wiring)], drive, f"{typical['rise'] * 1e12:.1f}", f"{typical['fall'] * 1e12:.1f}",
                         f"{delay['tt'] * 1e12:.1f}", f"{ratio:.2f}", f"{typical['energy_high'] * 1e15:.1f}",
                         f"{typical['energy_low'] * 1e15:.1f}"])
    return rows, figures


def crosscheck(found):
    """The figures that tests/study compares with a separate deck: dlclkp_1 at tt with 0.5 fF a net."""
    least = [entry for entry in found["pulses"]
             if entry["load_pf"] == jobs.LOADS[1][0] and entry["clock_slew"] == jobs.SLEWS[0]]
    if len(least) != 1:
        raise measure.WaveError("the least load and CLK slew of dlclkp_1 at tt has no single pulse")
    return {"ratio": least[0]["ratio"], **found["fo3"]}


def write():
    gates = {}
    for source, wiring in jobs.SOURCES:
        for drive in drives(source):
            for corner in jobs.CORNERS:
                gates[(source, wiring, drive, corner)] = jobs.load(jobs.gate_name(source, wiring, drive, corner))
    found = {arguments: jobs.load(jobs.constraint_name(*arguments)) for _, arguments in jobs.constraint_tasks()}
    ringing = {arguments: jobs.load(jobs.ring_name(*arguments)) for _, arguments in jobs.ring_tasks()}
    latch = netlists.drawn_latch_caps()

    load_rows, load_verdicts = clock_load(gates)
    pulse_rows, pulse_verdicts, limits = pulses(gates)
    constraint_rows, constraint_verdicts = constraints(found)
    ring_rows, ring_verdicts = rings(ringing)
    fo3_rows, fo3_figures = fo3(gates)
    made = commit()

    lines = ["# Clock gate study: results", "",
             f"Written by `python3 -m study.clock_gate report` from the runs in build/study/clock_gate/ at commit {made}. "
             "To change it, run the study again.", "",
             "## Wiring", "",
             "The drawn-wiring runs put the extracted wiring of each dlxtp_1 net on its counterpart in the clock gate "
             "(every coupling counted as a capacitor to VGND). The enable and NAND2 outputs take the greatest latch net "
             "per NAND2 finger, and the NAND2 series nodes take the latch's nx.", "",
             *table(["dlxtp_1 net", "wiring (fF)"], [[net, f"{value * 1e15:.3f}"] for net, value in sorted(latch.items())]),
             "## C(CLK) per X", "",
             "Charge into CLK over a 0.1 ns edge, the mean of rise and fall, over VDD and X, with GCLK at 0.5 fF. "
             "The spread is the greatest over the least, less one.", "",
             *table(["netlist", "corner", "GATE", "X = 1 (fF)", "X = 2 (fF)", "X = 4 (fF)", "spread (%)"],
                    load_rows),
             "## GCLK pulse over the CLK high phase", "",
             "GATE held high, 10 ns period. Each entry is the least ratio over the least and greatest load of the kit's "
             "table for that X and CLK slews of 0.01 and 1.5 ns.", "",
             *table(["netlist", "X", *jobs.CORNERS], pulse_rows)]
    if limits:
        lines += ["Loads that hold the pulse rule where the greatest does not:", "",
                  *table(["netlist", "X", "corner", "CLK slew (ns)", "load (pF)"],
                         [[limit["column"], limit["drive"], limit["corner"], f"{limit['clock_slew'] * 1e9:g}",
                           "none" if limit["load_pf"] is None else f"{limit['load_pf']:.4f}"] for limit in limits])]
    lines += ["## Setup and hold of GATE, X = 1 against X = 4", "",
              "Full-pulse criterion at the least CLK slew (0.01 ns) and the least and greatest load of each X. "
              "A pulse counts as whole from the share of the CLK high phase given as the allowance on. "
              "Growth is X = 4 less X = 1 over the size of X = 1.", "",
              *table(["netlist", "allowance", "corner", "load X = 1 / X = 4 (pF)", "case", "X = 1 (ps)", "X = 4 (ps)",
                      "growth (%)"], constraint_rows),
              "## Step-up ring", "",
              "benches/ring_stepup.sp with every cell from the named netlist. half is dlclkp_4 written with the fingers "
              "of dlclkp_2 (tests/faults/dlclkp4_half_fingers.patch).", "",
              *table(["ring", "corner", "step-up period (ps)", "1x period (ps)", "error (%)"], ring_rows),
              "## CLK to GCLK at FO3", "",
              "CLK from an inverter of drive X loaded by three gates of drive X, GCLK loaded by 3X inv_1. "
              "Energy from the gate's own supply over one 10 ns period, load included.", "",
              *table(["netlist", "X", "rise tt (ps)", "fall tt (ps)", "mean tt (ps)", "ss / ff", "energy GATE high (fJ)",
                      "energy GATE low (fJ)"], fo3_rows)]
    (HERE / "report.md").write_text("\n".join(lines))
    summary = {"commit": made, "clock_load": load_verdicts, "pulse": pulse_verdicts, "load_limits": limits,
               "constraints": constraint_verdicts, "ring": ring_verdicts, "fo3": fo3_figures,
               "crosscheck_x1_tt": crosscheck(gates[("ours", "node", 1, "tt")]),
               "clock_capacitance_x1_tt": {f"{source}_{wiring}": gates[(source, wiring, 1, "tt")]["clock_capacitance"]
                                           for source, wiring in jobs.SOURCES}}
    (HERE / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"study: wrote {HERE / 'report.md'} and {HERE / 'summary.json'}", flush=True)
