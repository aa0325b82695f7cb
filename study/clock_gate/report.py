"""Tables and rule verdicts of the clock gate study"""

import json
import subprocess

from study.clock_gate import benches, jobs, measure, netlists
from study.feedback_length.benches import CASES
from study.feedback_length.jobs import SCAN, SCAN_STEPS, corner_settings as feedback_corner

# A search ends within one bisection step of the boundary: the scan's step over 2 to the count of steps
RESOLUTION = (SCAN[1] - SCAN[0]) / 2 ** SCAN_STEPS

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


def extracted_summary(found, rings):
    """C(CLK) per X, the least GCLK pulse ratio, the greatest gated bump and the mixed rings of the extracted
    clock gates, as Markdown, with each unmet rule; found maps (drive, corner) and rings (variant, corner) to
    their job results."""
    drives = netlists.EXTRACTED_DRIVES
    unmet = []
    load_rows, pulse_rows, bump_rows, ring_rows = [], [], [], []
    for corner in jobs.CORNERS:
        for state in ("high", "low"):
            values = [found[drive, corner]["clock_capacitance"][state] for drive in drives]
            spread = measure.spread(values)
            load_rows.append([corner, state, *(f"{value * 1e15:.2f}" for value in values), f"{spread * 100:.1f}"])
            if spread > measure.SPREAD_LIMIT:
                unmet.append(f"C(CLK) per X spreads by {spread * 100:.1f}% at {corner} with GATE {state}, "
                             f"against {measure.SPREAD_LIMIT * 100:g}%")
        ratios = [measure.worst(found[drive, corner]["pulses"], "ratio")["ratio"] for drive in drives]
        pulse_rows.append([corner, *(f"{ratio:.4f}" for ratio in ratios)])
        vdd = feedback_corner(corner)["vdd"]
        shares = [max(measure.bump_share(entry["peak"], vdd) for entry in found[drive, corner]["bump"])
                  for drive in drives]
        bump_rows.append([corner, *(f"{share * 100:.1f}" for share in shares)])
        for drive, ratio, share in zip(drives, ratios, shares):
            if ratio < measure.PULSE_LIMIT:
                unmet.append(f"the GCLK pulse of X = {drive} at {corner} is {ratio:.4f} of the CLK high phase")
            if share >= measure.BUMP_LIMIT:
                unmet.append(f"the gated bump of X = {drive} at {corner} is {share * 100:.1f}% of VDD")
    for variant in jobs.MIXED_RINGS:
        for corner in jobs.RING_CORNERS:
            result = rings[variant, corner]
            change = result["change_pct"]
            ring_rows.append([variant, corner, f"{result['period_reference_ps']:.1f}",
                              f"{result['period_stepup_ps']:.1f}", f"{change:+.2f}"])
            fault = variant.startswith("half")
            if fault and abs(change) <= measure.FAULT_LIMIT:
                unmet.append(f"the {variant} ring errs by {change:+.2f}% at {corner}, not past {measure.FAULT_LIMIT:g}%")
            if not fault and abs(change) > measure.RING_LIMIT:
                unmet.append(f"the {variant} ring errs by {change:+.2f}% at {corner}, past {measure.RING_LIMIT:g}%")
    lines = (table(["corner", "GATE", *(f"X = {drive} (fF)" for drive in drives), "spread (%)"], load_rows)
             + table(["corner", *(f"X = {drive}" for drive in drives)], pulse_rows)
             + table(["corner", *(f"bump of X = {drive} (% of VDD)" for drive in drives)], bump_rows)
             + table(["ring", "corner", "reference period (ps)", "step-up period (ps)", "change (%)"], ring_rows))
    return lines, unmet


def extracted_tables():
    """The summary of the stored results of the extracted clock gates and the mixed rings."""
    found = {(drive, corner): jobs.load(jobs.gate_name("ours", "extracted", drive, corner))
             for drive in netlists.EXTRACTED_DRIVES for corner in jobs.CORNERS}
    rings = {(variant, corner): jobs.load(jobs.ring_name(variant, corner))
             for variant in jobs.MIXED_RINGS for corner in jobs.RING_CORNERS}
    return extracted_summary(found, rings)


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


def values(result):
    """The constraint values of one search job, per load, None where no offset passed."""
    return [{"load_pf": entry["load_pf"], "cases": {case: entry["cases"][case]["value"] for case in CASES}}
            for entry in result["constraints"]]


def ps(value):
    return "-" if value is None else f"{value * 1e12:.1f}"


def constraints(found):
    """Every searched setup and hold, X = 1, 2 and 4 side by side."""
    rows = []
    for source, wiring, allowance in jobs.CONSTRAINTS:
        for corner in jobs.SETUP_CORNERS:
            per_drive = [values(found[(source, wiring, drive, corner, allowance)]) for drive in jobs.SETUP_DRIVES]
            for index in range(len(per_drive[0])):
                for case in CASES:
                    loads = " / ".join(f"{drive_values[index]['load_pf']:g}" for drive_values in per_drive)
                    rows.append([COLUMNS[(source, wiring)], f"{allowance * 100:g}%", corner, loads, case,
                                 *(ps(drive_values[index]["cases"][case]) for drive_values in per_drive)])
    return rows


def kit_allowances(found):
    """The least allowance that gives the kit's cell a boundary for every case at the least load, per drive and corner."""
    chosen = {}
    for drive in jobs.SETUP_DRIVES:
        for corner in jobs.SETUP_CORNERS:
            boundaries = {}
            for allowance in jobs.ALLOWANCES:
                least = values(found[("kit", "extracted", drive, corner, allowance)])[0]
                boundaries[allowance] = all(value is not None for value in least["cases"].values())
            chosen[(drive, corner)] = measure.least_allowance(boundaries)
    return chosen


def kit_relative(found):
    """Each drive's setup at most 0.8 times the kit's and hold at most the greater of zero and the kit's."""
    allowances = kit_allowances(found)
    rows, verdicts = [], {}
    for wiring in jobs.WIRINGS:
        judged = []
        for drive in jobs.SETUP_DRIVES:
            for corner in jobs.SETUP_CORNERS:
                allowance = allowances[(drive, corner)]
                ours = values(found[("ours", wiring, drive, corner, allowance)])
                bare = values(found[("ours", wiring, drive, corner, 0.0)])
                kit = values(found[("kit", "extracted", drive, corner, allowance)])
                if not len(ours) == len(kit) == len(bare):
                    raise measure.WaveError(f"the searches of X = {drive} at {corner} ran at different counts of loads")
                for case in CASES:
                    points = []
                    for mine, theirs, plain in zip(ours, kit, bare):
                        if not mine["load_pf"] == theirs["load_pf"] == plain["load_pf"]:
                            raise measure.WaveError(f"the searches of X = {drive} at {corner} ran at other loads")
                        points.append({"load_pf": mine["load_pf"], "ours": mine["cases"][case],
                                       "kit": theirs["cases"][case], "bare": plain["cases"][case]})
                    for point in measure.kit_comparisons(points):
                        entry = {"wiring": wiring, "drive": drive, "corner": corner, "case": case,
                                 "allowance": allowance, **point}
                        if point["kit_failure"]:
                            entry["met"] = None
                            text = "kit has no boundary: the kit fails the pulse rule here, compared at the least load"
                        elif point["ours_failure"]:
                            entry["met"] = False
                            text = "ours has no boundary"
                        elif case.startswith("setup"):
                            entry["ratio"] = measure.setup_ratio(point["ours"], point["kit"])
                            entry["met"] = entry["ratio"] <= measure.SETUP_FACTOR
                            text = f"{entry['ratio']:.2f} of the kit's"
                        else:
                            entry["bound"] = measure.hold_bound(point["kit"])
                            entry["met"] = point["ours"] <= entry["bound"]
                            text = f"at most {ps(entry['bound'])}"
                        judged.append(entry)
                        rows.append([COLUMNS[("ours", wiring)], drive, corner, f"{allowance * 100:g}%",
                                     f"{point['load_pf']:g}", case, ps(point["bare"]), ps(point["ours"]),
                                     ps(point["kit"]), text, {True: "yes", False: "no", None: "-"}[entry["met"]]])
        setups = [entry for entry in judged if "ratio" in entry]
        unmet = [entry for entry in judged if entry["met"] is False]
        verdicts[wiring] = {"worst_setup": measure.greatest(setups, "ratio") if setups else None,
                            "unmet": unmet, "kit_failures": [entry for entry in judged if entry["met"] is None],
                            "met": not unmet}
    return rows, verdicts, {f"x{drive}_{corner}": allowance for (drive, corner), allowance in allowances.items()}


def time_constants(fits):
    """The enable latch's time constant at each X against X = 1."""
    rows, verdicts = [], {}
    for wiring in jobs.WIRINGS:
        changes = []
        for corner in jobs.SETUP_CORNERS:
            taus = {drive: measure.time_constant(fits[(wiring, drive, corner)]) for drive in jobs.SETUP_DRIVES}
            base = taus[jobs.SETUP_DRIVES[0]]
            for drive in jobs.SETUP_DRIVES[1:]:
                change = measure.tau_change(base, taus[drive])
                changes.append({"corner": corner, "drive": drive, "change": change, "size": abs(change)})
            rows.append([COLUMNS[("ours", wiring)], corner, *(ps(taus[drive]) for drive in jobs.SETUP_DRIVES),
                         *(f"{measure.tau_change(base, taus[drive]) * 100:+.1f}" for drive in jobs.SETUP_DRIVES[1:])])
        worst = measure.greatest(changes, "size")
        verdicts[wiring] = {**worst, "met": measure.tau_met(worst["change"])}
    return rows, verdicts


def middle_loads(found, middles):
    """Our constraints at the middle loads against the least load, X = 4 and ss."""
    rows, verdicts = [], {}
    for wiring in jobs.WIRINGS:
        least = values(found[("ours", wiring, jobs.MIDDLE_DRIVE, jobs.MIDDLE_CORNER, 0.0)])[0]
        middle = values(middles[wiring])
        excesses = []
        for case in CASES:
            base = least["cases"][case]
            if base is None:
                raise measure.WaveError(f"ours has no {case} at the least load of X = {jobs.MIDDLE_DRIVE}, {jobs.MIDDLE_CORNER}")
            found_here = [entry["cases"][case] for entry in middle]
            gaps = [None if value is None else value - base for value in found_here]
            excesses += [{"case": case, "load_pf": entry["load_pf"], "excess": gap}
                         for entry, gap in zip(middle, gaps)]
            rows.append([COLUMNS[("ours", wiring)], case, ps(base), *(ps(value) for value in found_here)])
        failed = [entry for entry in excesses if entry["excess"] is None]
        known = [entry for entry in excesses if entry["excess"] is not None]
        worst = measure.greatest(known, "excess") if known else None
        verdicts[wiring] = {"worst": worst, "no_boundary": failed,
                            "met": not failed and worst is not None and worst["excess"] <= RESOLUTION}
    return rows, verdicts


def bumps(gates):
    """The peak of a gated GCLK as a share of VDD, the greater over the two CLK slews."""
    rows, verdicts = [], {}
    for source, wiring in jobs.SOURCES:
        points = []
        for drive in drives(source):
            row = [COLUMNS[(source, wiring)], drive]
            for corner in jobs.BUMP_CORNERS:
                found = gates[(source, wiring, drive, corner)]
                vdd = feedback_corner(corner)["vdd"]
                shares = [{"share": measure.bump_share(entry["peak"], vdd), "peak": entry["peak"],
                           "clock_slew": entry["clock_slew"]} for entry in found["bump"]]
                worst = measure.greatest(shares, "share")
                points.append({**worst, "drive": drive, "corner": corner})
                row.append(f"{worst['peak'] * 1e3:.1f} ({worst['share'] * 100:.1f}%)")
            rows.append(row)
        worst = measure.greatest(points, "share")
        verdicts[f"{source}_{wiring}"] = {**worst, "met": worst["share"] < measure.BUMP_LIMIT}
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


def least_slew_bump(found):
    """The peak of the gated GCLK at the least CLK slew, which tests/study compares with a separate deck."""
    least = [entry["peak"] for entry in found["bump"] if entry["clock_slew"] == jobs.SLEWS[0]]
    if len(least) != 1:
        raise measure.WaveError("the bump at the least CLK slew has no single peak")
    return least[0]


def write():
    gates = {}
    for source, wiring in jobs.SOURCES:
        for drive in drives(source):
            for corner in jobs.CORNERS:
                gates[(source, wiring, drive, corner)] = jobs.load(jobs.gate_name(source, wiring, drive, corner))
    found = {arguments: jobs.load(jobs.constraint_name(*arguments)) for _, arguments in jobs.constraint_tasks()}
    ringing = {arguments: jobs.load(jobs.ring_name(*arguments)) for _, arguments in jobs.ring_tasks()}
    fits = {arguments: jobs.load(jobs.fit_name(*arguments)) for _, arguments in jobs.fit_tasks()}
    middles = {arguments[0]: jobs.load(jobs.middle_name(*arguments)) for _, arguments in jobs.middle_tasks()}
    latch = netlists.drawn_latch_caps()

    load_rows, load_verdicts = clock_load(gates)
    pulse_rows, pulse_verdicts, limits = pulses(gates)
    constraint_rows = constraints(found)
    relative_rows, relative_verdicts, allowances = kit_relative(found)
    tau_rows, tau_verdicts = time_constants(fits)
    middle_rows, middle_verdicts = middle_loads(found, middles)
    bump_rows, bump_verdicts = bumps(gates)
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
    lines += ["## Setup and hold of GATE", "",
              "Full-pulse criterion at the least CLK slew (0.01 ns) and the least and greatest load of each X. "
              "A pulse counts as whole from the share of the CLK high phase given as the allowance on. "
              "GATE slew 0.053 ns. A dash is a search in which no offset passed.", "",
              *table(["netlist", "allowance", "corner", "load X = 1 / 2 / 4 (pF)", "case", "X = 1 (ps)", "X = 2 (ps)",
                      "X = 4 (ps)"], constraint_rows),
              "## Setup and hold against the kit's", "",
              "Each drive's setup of both GATE edges at most 0.8 times the kit's of the same drive, and its hold at "
              "most the greater of zero and the kit's, both at the least allowance that gives the kit's cell a "
              "boundary for every case at the least load at that corner. Where the kit's cell has no boundary at the "
              "greatest load, the least load is compared and the kit's failure is written down. The column with no "
              "allowance is the figure that the Liberty will state.", "",
              *table(["ours", "X", "corner", "allowance", "load (pF)", "case", "ours, no allowance (ps)",
                      "ours (ps)", "kit (ps)", "rule", "met"], relative_rows),
              "## Regeneration time constant of the enable latch", "",
              "The feedback length study's fit of the decision delay of a rising GATE against its distance from the "
              "decision boundary, at the least load and CLK slew. Change is against X = 1; the rule is within 5%.", "",
              *table(["netlist", "corner", *(f"X = {drive} (ps)" for drive in jobs.SETUP_DRIVES),
                      *(f"X = {drive} change (%)" for drive in jobs.SETUP_DRIVES[1:])], tau_rows),
              f"## Middle loads, X = {jobs.MIDDLE_DRIVE} at {jobs.MIDDLE_CORNER}", "",
              "Our constraints with no allowance at the least load and at the three middle loads of the kit's "
              f"dlclkp_4 table. The least load bounds them when no middle value exceeds it by more than one bisection "
              f"step ({RESOLUTION * 1e12:.2f} ps).", "",
              *table(["netlist", "case", "0.5 fF (ps)", *(f"{load * 1e3:g} fF (ps)" for load in jobs.MIDDLE_LOADS)],
                     middle_rows),
              "## GCLK while gated", "",
              f"GATE falls {benches.BUMP_LEAD * 1e9:g} ns before the CLK rise, while CLK is low, and CLK then rises; the peak of "
              "GCLK from the CLK rise on, the greater over CLK slews of 0.01 and 1.5 ns, at the least load, in mV "
              "and as a share of VDD. The rule is under 10% of VDD.", "",
              *table(["netlist", "X", *jobs.BUMP_CORNERS], bump_rows),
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
               "kit_relative": relative_verdicts, "kit_allowance": allowances, "time_constant": tau_verdicts,
               "middle_loads": middle_verdicts, "bump": bump_verdicts, "ring": ring_verdicts, "fo3": fo3_figures,
               "crosscheck_x1_tt": crosscheck(gates[("ours", "node", 1, "tt")]),
               "crosscheck_tau_x1_tt": measure.time_constant(fits[("node", 1, "tt")]),
               "crosscheck_bump_x4_ss": least_slew_bump(gates[("ours", "node", 4, "ss")]),
               "clock_capacitance_x1_tt": {f"{source}_{wiring}": gates[(source, wiring, 1, "tt")]["clock_capacitance"]
                                           for source, wiring in jobs.SOURCES}}
    (HERE / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"study: wrote {HERE / 'report.md'} and {HERE / 'summary.json'}", flush=True)
