"""Report of the feedback length study"""

import datetime
import json
import math
import pathlib
import re
import subprocess

from char import liberty
from study.feedback_length import benches, circuits, jobs, measure

REPORT = pathlib.Path(__file__).resolve().parent / "report.md"
SUMMARY = pathlib.Path(__file__).resolve().parent / "summary.json"
SIGMAS = 3
RATIO_LIMIT = 1 / 0.70
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
TEMPLATE = jobs.ROOT / "tech" / "template.tcl"


def ps(value):
    return f"{value * 1e12:.1f}"


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=jobs.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "study", f":!{REPORT.relative_to(jobs.ROOT)}",
                                f":!{SUMMARY.relative_to(jobs.ROOT)}"], cwd=jobs.ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes under study/" if dirty else "")


def kit_write_pulse(pdk_root):
    """The kit dlxtp_1's least GATE high pulse at ss, from the first value of its min_pulse_width table."""
    try:
        cell = liberty.parse((pathlib.Path(pdk_root) / KIT_LIBERTY).read_text()).one("cell", "sky130_fd_sc_hd__dlxtp_1")
        arcs = [timing for timing in cell.one("pin", "GATE").find("timing")
                if timing.attributes.get("timing_type") == "min_pulse_width"]
        values = arcs[0].one("rise_constraint").complex["values"][0][0]
    except (OSError, liberty.LibertyError, IndexError, KeyError) as error:
        raise measure.MeasureError(f"the kit's dlxtp_1 at ss gives no least GATE pulse: {error}") from None
    return liberty.floats(values, "dlxtp_1 min_pulse_width")[0] * 1e-9


def keeper_length(path=TEMPLATE):
    """keeper_length of the template, in um."""
    try:
        found = re.search(r"^[ \t]*variable[ \t]+keeper_length[ \t]+(\S+)[ \t]*$", pathlib.Path(path).read_text(), re.M)
        return float(found[1])
    except (OSError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"{path} gives no keeper_length: {error}") from None


def figure(value, error, what):
    """A value in s, or None when its record gives the reason it has none."""
    if value is None:
        if not isinstance(error, str) or not error:
            raise measure.MeasureError(f"{what} has no value and no reason")
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise measure.MeasureError(f"{what} is not a finite number: {value!r}")
    return float(value)


def load_kit(drive, corner, folder=None):
    """The kit job's result, refused when it is missing, garbled or of another cell."""
    path = (folder or jobs.job_folder(jobs.kit_name(drive, corner))) / "result.json"
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing; run python3 -m study.feedback_length kit")
    try:
        result = json.loads(path.read_text())
        if (result["kind"], result["drive"], result["corner"]) != ("kit", drive, corner):
            raise measure.MeasureError(f"{path} holds {result['kind']} X = {result['drive']} at {result['corner']}")
        full = result["setup_rise"]["full"]
        fit = result["fit"]
        found = {"tau": figure(fit["tau"], fit.get("error"), f"{path}: tau"),
                 "residual": figure(fit.get("residual"), fit.get("error"), f"{path}: residual"),
                 "points": len(fit.get("distances", [])),
                 "full": figure(full["value"], full.get("error"), f"{path}: full-pulse setup"),
                 "allowance": figure(result["allowance"], None, f"{path}: allowance"),
                 "errors": [f"{name}: {record['error']}" for name, record in
                            (("time constant", fit), *((f"{criterion} setup", result["setup_rise"][criterion])
                                                      for criterion in jobs.CRITERIA)) if record.get("error")]}
    except measure.MeasureError:
        raise
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise measure.MeasureError(f"{path} is garbled: {error!r}") from None
    return found


def least_condition(result):
    """The condition of a nominal gate job at the least load and CLK slew."""
    load, slew = jobs.LOADS[result["drive"]][0], jobs.SLEWS[0]
    for condition in result["conditions"]:
        if math.isclose(condition["load_pf"], load) and math.isclose(condition["clock_slew"], slew):
            return condition
    raise measure.MeasureError(f"gate X = {result['drive']}, L = {result['length']} um at {result['corner']} "
                               "has no run at the least load and CLK slew")


def kit_rows(gates, kits, keeper):
    """Our gate at X = 1 at every length and at X = 4 at the keeper length, then the kit's cells.

    kits maps (drive, corner) to load_kit's record. Every row needs tt and ss."""
    ours = {}
    for result in gates:
        if result["drive"] == 1 or math.isclose(result["length"], keeper):
            ours.setdefault((result["drive"], round(result["length"], 3)), {})[result["corner"]] = result
    rows = []
    for (drive, length), corners in sorted(ours.items()):
        if set(corners) != set(jobs.CORNERS):
            raise measure.MeasureError(f"gate X = {drive}, L = {length:.2f} um has results at {sorted(corners)} only")
        full = {corner: least_condition(corners[corner])["cases"]["setup_rise"]["full"]["value"] for corner in corners}
        rows.append({"netlist": "ours", "drive": drive, "length": length, "tau_tt": corners["tt"]["fit"]["tau"],
                     "tau_ss": corners["ss"]["fit"]["tau"], "full_tt": full["tt"], "full_ss": full["ss"],
                     "allowance": 0.0, "errors": []})
    for drive in jobs.KIT_DRIVES:
        tt, ss = kits[drive, "tt"], kits[drive, "ss"]
        errors = [f"{corner}, {error}" for corner, found in (("tt", tt), ("ss", ss)) for error in found["errors"]]
        rows.append({"netlist": "kit", "drive": drive, "length": None, "tau_tt": tt["tau"], "tau_ss": ss["tau"],
                     "full_tt": tt["full"], "full_ss": ss["full"], "allowance": ss["allowance"], "errors": errors})
    return rows


def window(samples):
    """Setup and hold window widened by the spread: mean plus SIGMAS sigma of each, summed."""
    setups = [max(sample["setup_rise"], sample["setup_fall"]) for sample in samples]
    holds = [max(sample["hold_fall"], sample["hold_rise"]) for sample in samples]
    setup_mean, setup_sigma = jobs.statistics(setups)
    hold_mean, hold_sigma = jobs.statistics(holds)
    total = setup_mean + SIGMAS * setup_sigma + hold_mean + SIGMAS * hold_sigma
    return {"setup_mean": setup_mean, "setup_sigma": setup_sigma, "hold_mean": hold_mean,
            "hold_sigma": hold_sigma, "window": total, "samples": len(samples)}


def narrowest(windows):
    """The length whose window is narrowest, from {length: window}."""
    if not windows:
        raise measure.MeasureError("no length has a mismatch window")
    return min(windows, key=lambda length: (windows[length]["window"], length))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def gate_rows(results, cases, criteria):
    rows = []
    for result in sorted(results, key=lambda item: (item["corner"], item["drive"], item["length"])):
        for condition in result["conditions"]:
            cells = [result["corner"], result["drive"], f"{result['length']:.2f}", condition["load_pf"],
                     f"{condition['clock_slew'] * 1e9:g}"]
            for case in cases:
                found = condition["cases"][case]
                cells += [ps(found[criterion]["value"]) for criterion in criteria]
                full, half = found["full"]["value"], found["half"]["value"]
                cells.append(f"{full / half:.2f}" if half > 0 else "n/a")
                extra = [criterion for criterion in criteria if found[criterion]["boundaries"] > 1]
                if extra:
                    cells[-1] += " (" + ", ".join(extra) + " twice)"
            rows.append(cells)
    return rows


def write(pdk_root=None):
    import os
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
    gates = jobs.load_results("gate_")
    latches = jobs.load_results("latch_")
    samples = jobs.load_results("mismatch_")
    if not gates or not latches:
        raise measure.MeasureError(f"no nominal results under {jobs.OUT}; run the nominal step first")
    kits = {(drive, corner): load_kit(drive, corner) for drive in jobs.KIT_DRIVES for corner in jobs.CORNERS}
    keeper = keeper_length()
    print(f"study: {len(gates)} gate, {len(latches)} latch, {len(kits)} kit and {len(samples)} mismatch results")

    summary = {"written_by": "python3 -m study.feedback_length report", "revision": revision(),
               "setup_rise_tt_x1_least_load_and_slew_ps": {
                   f"{result['length']:.2f}": {criterion: result["conditions"][0]["cases"]["setup_rise"][criterion]["value"] * 1e12
                                               for criterion in ("decision", "half", "full")}
                   for result in gates if result["corner"] == "tt" and result["drive"] == 1}}
    lines = [
        "# Feedback length study: results",
        "",
        f"Written by `python3 -m study.feedback_length report` from the runs in build/study/feedback_length/ "
        f"at {revision()} on {datetime.date.today().isoformat()}. To change it, run the study again.",
        "",
        "## Circuits",
        "",
        "Device widths in um per finger (NMOS, PMOS). Every internal net carries "
        f"{circuits.NODE_CAP_FF} fF. The feedback devices take the studied length, the others {circuits.LENGTH} um.",
        "",
        table(["clock gate stage", "NMOS", "PMOS"], [[stage, *size] for stage, size in circuits.CLOCK_GATE.items()]),
        table(["latch stage", "NMOS", "PMOS"], [[stage, *size] for stage, size in circuits.LATCH.items()]),
        "## Regeneration",
        "",
        f"Decision delay from the closing edge to q (clock gate) or Q (latch) at half swing, at distances of "
        f"{jobs.FIT_DISTANCES[0]:g} to {jobs.FIT_DISTANCES[-1]:g} s past the setup boundary, fitted as "
        "delay = a - tau ln(distance). The clock gate is at its least load and CLK slew.",
        "",
    ]
    rows = []
    for result in sorted(gates + latches, key=lambda item: (item["corner"], item["kind"], item["drive"], item["length"])):
        fit = result["fit"]
        rows.append([result["corner"], result["kind"], result["drive"], f"{result['length']:.2f}",
                     ps(fit["tau"]), ps(fit["residual"]), len(fit["distances"])])
    for drive, corner in sorted(kits, key=lambda key: (key[1], key[0])):
        found = kits[drive, corner]
        rows.append([corner, f"kit dlclkp_{drive}", drive, "-", "none" if found["tau"] is None else ps(found["tau"]),
                     "-" if found["residual"] is None else ps(found["residual"]), found["points"]])
    lines.append(table(["corner", "circuit", "X", "L (um)", "tau (ps)", "worst residual (ps)", "points"], rows))
    lines.append("A point at which the latch did not capture, because the solver's noise moved the boundary past it, "
                 "is left out of the fit, so some fits have fewer than "
                 f"{len(jobs.FIT_DISTANCES)} points. Every fit has three or more, spanning a decade.\n")

    sections = (
        ("Setup of GATE to the rising CLK",
         f"Offsets in ps before the CLK rise, GATE slew {benches.GATE_SLEW * 1e9:g} ns, period {benches.PERIOD * 1e9:g} ns. "
         "The boundary is where the latched value flips. Half is the least offset from which GCLK reaches half its "
         "swing (GATE rising) or stays under it (GATE falling). Full is the least offset from which every pulse is at "
         "least half the period with 90% swing, or the gate stays under 10% of VDD. The ratio is full over half.",
         ("setup_rise", "setup_fall"), ("rise", "fall")),
        ("Hold of GATE after the rising CLK",
         "Offsets in ps after the CLK rise. Half is the least offset from which GCLK stands above half its swing until "
         "CLK falls (GATE falling) or stays under it (GATE rising).",
         ("hold_fall", "hold_rise"), ("fall", "rise")),
    )
    for title, text, cases, edges in sections:
        header = ["corner", "X", "L (um)", "load (pF)", "CLK slew (ns)",
                  f"{edges[0]}: boundary", "half", "full", "ratio", f"{edges[1]}: boundary", "half", "clean", "ratio"]
        lines += [f"## {title}", "", text, "", table(header, gate_rows(gates, cases, ("decision", "half", "full")))]

    comparison = kit_rows(gates, kits, keeper)
    allowance = kits[jobs.KIT_DRIVES[0], "ss"]["allowance"]
    rows = []
    for row in comparison:
        name = "ours" if row["netlist"] == "ours" else f"kit dlclkp_{row['drive']}"
        rows.append([name, row["drive"], "-" if row["length"] is None else f"{row['length']:.2f}",
                     *("none" if row[key] is None else ps(row[key]) for key in ("tau_tt", "tau_ss", "full_tt", "full_ss")),
                     f"{row['allowance'] * 100:g}%"])
    lines += [
        "## The kit's clock gates",
        "",
        "The kit's sky130_fd_sc_hd__dlclkp_1 and dlclkp_4, extracted by signoff, ran on the same bench at the least "
        f"load and CLK slew ({jobs.SLEWS[0] * 1e9:g} ns). Their latch node is the inverter output that drives the "
        "NAND2, and each kit job checks that it follows GATE while CLK is high. The time constants are fitted as "
        "above, and the setups are full-pulse setups of a rising GATE. The kit's dlclkp_1 gives a GCLK pulse 0.3% "
        "short of the CLK high phase at ss with GATE steady, so the kit's cells count a pulse short of the half "
        f"period by the allowance ({allowance * 100:g}%) as whole. Ours are judged with no allowance, at X = 1 at every "
        f"length and at X = 4 at the template's keeper_length ({keeper:.2f} um).",
        "",
        table(["netlist", "X", "L (um)", "tau tt (ps)", "tau ss (ps)", "full-pulse setup tt (ps)",
               "full-pulse setup ss (ps)", "allowance"], rows),
    ]
    errors = [f"- kit dlclkp_{row['drive']} at {error}" for row in comparison for error in row["errors"]]
    lines += ["Where a figure reads none, the search or fit found no boundary:", "", *errors, ""] if errors else []
    summary["kit_beside_ours_least_load_and_slew_ps"] = [
        {"netlist": row["netlist"], "drive": row["drive"], "length": row["length"],
         **{key: None if row[key] is None else row[key] * 1e12 for key in ("tau_tt", "tau_ss", "full_tt", "full_ss")},
         "allowance": row["allowance"], "errors": row["errors"]} for row in comparison]

    kit_pulse = kit_write_pulse(pdk_root)
    rows = []
    for result in sorted(latches, key=lambda item: (item["corner"], item["length"])):
        least = result["least_write_pulse"]["value"]
        bound = "at most " if result["least_write_pulse"]["bound"] != "bisected" else ""
        rows.append([result["corner"], f"{result['length']:.2f}", ps(result["cases"]["setup_rise"]["value"]),
                     ps(result["cases"]["hold_fall"]["value"]), bound + ps(least),
                     ("at least " if bound else "") + f"{kit_pulse / least:.2f}"])
    lines += [
        "## The latch as dlxtp_1",
        "",
        "Setup and hold of D to the falling GATE at their boundaries, in ps. The write pulse is the least GATE high "
        "pulse, at half swing with edges of the kit's least slew, that writes D = 1 over a stored 0. Where even the shortest such pulse writes, the table gives that pulse as a bound. The margin is the kit dlxtp_1's least GATE pulse at "
        f"ss ({ps(kit_pulse)} ps, the first entry of its min_pulse_width table) over that pulse.",
        "",
        table(["corner", "L (um)", "setup", "hold", "write pulse", "margin"], rows),
    ]

    if samples:
        windows = {}
        rows = []
        for corner in jobs.CORNERS:
            for length in jobs.LENGTHS:
                chosen = [sample["cases"] for sample in samples
                          if sample["corner"] == corner and abs(sample["length"] - length) < 1e-9]
                if len(chosen) < 2:
                    continue
                found = window(chosen)
                if corner == "ss" and length in jobs.TEMPLATE_LENGTHS:
                    windows[length] = found
                rows.append([corner, f"{length:.2f}", found["samples"], ps(found["setup_mean"]), ps(found["setup_sigma"]),
                             ps(found["hold_mean"]), ps(found["hold_sigma"]), ps(found["window"])])
        lines += [
            "## Mismatch",
            "",
            "Full-pulse setup and hold of the clock gate at X = 1, its least load and CLK slew, with the kit's "
            "mismatch sections, one sample per seed from 1 up. Each sample's setup is the greater of its GATE rising "
            f"and falling values, and likewise its hold. The window is the mean plus {SIGMAS} sigma of setup and of "
            "hold, summed. Values in ps.",
            "",
            table(["corner", "L (um)", "samples", "setup mean", "setup sigma", "hold mean", "hold sigma", "window"], rows),
        ]
        if windows:
            best = narrowest(windows)
            summary["chosen_length"] = best
            summary["ss_windows_ps"] = {f"{length:.2f}": windows[length]["window"] * 1e12 for length in windows}
            lines += [f"Of the template's lengths, the narrowest window at ss is {ps(windows[best]['window'])} ps, "
                      f"at L = {best:.2f} um. L = {jobs.LENGTHS[0]:.2f} um is a reference outside the template.", ""]
    else:
        lines += ["## Mismatch", "", "No mismatch samples were run.", ""]

    REPORT.write_text("\n".join(lines))
    SUMMARY.write_text(json.dumps(summary, indent=1) + "\n")
    print(f"study: wrote {REPORT} and {SUMMARY.name}")
