"""Report of the feedback length study"""

import datetime
import json
import pathlib
import subprocess

from char import liberty
from study.feedback_length import benches, circuits, jobs, measure

REPORT = pathlib.Path(__file__).resolve().parent / "report.md"
SUMMARY = pathlib.Path(__file__).resolve().parent / "summary.json"
SIGMAS = 3
RATIO_LIMIT = 1 / 0.70
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"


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
    print(f"study: {len(gates)} gate, {len(latches)} latch and {len(samples)} mismatch results")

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
