"""Tables of the enable latch spread study"""

import json
import math
import pathlib
import tempfile

from char.waves import WaveError
from study.clock_gate.measure import PULSE_LIMIT
from study.clock_gate.report import commit, table
from study.enable_spread import jobs, measure, netlists
from study.feedback_length.benches import CASES

HERE = netlists.ROOT / "study" / "enable_spread"
CASE_NAMES = {"setup_rise": "setup, GATE rising", "setup_fall": "setup, GATE falling",
              "hold_fall": "hold, GATE falling", "hold_rise": "hold, GATE rising"}
NAMES = {"kit": "kit", "initial": "ours, initial sizes"}


def name_of(variant):
    if variant == jobs.CHOSEN:
        return f"ours, {variant} (chosen)"
    return NAMES.get(variant, f"ours, {variant}")


def check_family(scratch):
    """Refuse a report whose chosen variant is not the family that magic/clkgate.tcl writes now."""
    netlists.write_variant(scratch, {})
    for name in netlists.gate_netlists.GATES.values():
        family = netlists.gate_netlists.subckt((scratch / f"{name}.cdl").read_text(), name)
        chosen = netlists.gate_netlists.subckt(netlists.gate_netlists.read(jobs.variant_folder(jobs.CHOSEN) / f"{name}.cdl"), name)
        if family != chosen:
            raise WaveError(f"{name} of magic/clkgate.tcl differs from the study's chosen variant {jobs.CHOSEN}")


def ps(value):
    return "-" if value is None else f"{value * 1e12:.1f}"


def condition_text(drive, index):
    load_pf, slew = jobs.settings(drive, index)
    return f"{load_pf * 1e3:g} fF, {slew * 1e9:g} ns"


def sample(variant, drive, corner, index, case, seeds):
    """The seeds' values of one constraint; a missing or failed seed fails the sample."""
    found = {}
    for seed in range(1, seeds + 1):
        path = jobs.folder(jobs.seed_name(variant, drive, corner, seed)) / "result.json"
        if not path.is_file():
            continue
        result = json.loads(path.read_text())
        values = result["conditions"].get(str(index))
        if values is None:
            raise WaveError(f"{path} has no condition {index}")
        found[seed] = values.get(case)
    return measure.seed_values(found, seeds)


def spread_rows(seeds):
    """Nominal value, mean, sigma and extremes of every constraint of every variant run at every condition."""
    rows, figures = [], []
    for variant in ["kit", *jobs.FULL]:
        for drive in jobs.variant_drives(variant):
            for corner in jobs.CORNERS:
                nominal = jobs.load(jobs.nominal_name(variant, drive, corner))
                for index in jobs.variant_conditions(variant):
                    for case in CASES:
                        entry = nominal["conditions"][index]["cases"][case]
                        label = [name_of(variant), drive, corner, condition_text(drive, index), CASE_NAMES[case]]
                        if entry["value"] is None:
                            rows.append([*label, "no boundary", "-", "-", "-", "-"])
                            figures.append({"variant": variant, "drive": drive, "corner": corner,
                                            "condition": index, "case": case, "nominal": None})
                            continue
                        try:
                            values = sample(variant, drive, corner, index, case, seeds)
                        except WaveError as error:
                            rows.append([*label, ps(entry["value"]), f"failed: {error}", "-", "-", "-"])
                            figures.append({"variant": variant, "drive": drive, "corner": corner, "condition": index,
                                            "case": case, "nominal": entry["value"], "failed": str(error)})
                            continue
                        mean, sigma = measure.spread(values)
                        rows.append([*label, ps(entry["value"]), ps(mean), ps(sigma), ps(min(values)), ps(max(values))])
                        figures.append({"variant": variant, "drive": drive, "corner": corner, "condition": index,
                                        "case": case, "nominal": entry["value"], "mean": mean, "sigma": sigma,
                                        "least": min(values), "greatest": max(values)})
    return rows, figures


def pulse_rows(seeds):
    """The least GCLK pulse ratio with GATE high over the seeds, and the seeds under 1.0."""
    rows, figures = [], []
    for variant in ["kit", *jobs.VARIANTS]:
        for drive in jobs.variant_drives(variant):
            for corner in jobs.CORNERS:
                found = {seed: jobs.load(jobs.pulse_name(variant, drive, corner, seed))["ratios"]
                         for seed in range(1, seeds + 1)}
                for index in jobs.variant_conditions(variant):
                    ratios = {seed: found[seed][str(index)] for seed in found}
                    least = measure.least([{"seed": seed, "ratio": ratio} for seed, ratio in ratios.items()], "ratio")
                    mean, sigma = measure.spread(ratios.values())
                    short = sorted(seed for seed, ratio in ratios.items() if ratio < PULSE_LIMIT)
                    rows.append([name_of(variant), drive, corner, condition_text(drive, index), f"{mean:.4f}",
                                 f"{sigma:.4f}", f"{least['ratio']:.4f}", least["seed"], ", ".join(map(str, short)) or "none"])
                    figures.append({"variant": variant, "drive": drive, "corner": corner, "condition": index,
                                    "mean": mean, "sigma": sigma, "least": least["ratio"], "seed": least["seed"],
                                    "short": short})
    return rows, figures


def sensitivities(variant, corner):
    """The sensitivity jobs of every device of dlclkp_1, by device."""
    found = {}
    for device, _, _, _ in netlists.gate_devices(jobs.variant_folder(variant)):
        found[device] = jobs.load(jobs.sensitivity_name(variant, corner, device))
    return found


def terms(found, index, case):
    return {device: (result["conditions"][str(index)][case]["slope"], result["sigma"])
            for device, result in found.items()}


def linear_prediction(variant, corner, index, case, found, seeds):
    """Each seed's constraint predicted from the sensitivities and its own threshold offsets.

    Returns the sigma of the predictions and their RMS difference from the
    seeds' constraints."""
    nominal = jobs.load(jobs.nominal_name(variant, 1, corner))
    start = nominal["conditions"][index]["cases"][case]["value"]
    predicted, squares = [], []
    for seed in range(1, seeds + 1):
        result = jobs.load(jobs.seed_name(variant, 1, corner, seed))
        offsets = {device: result["thresholds"][device] - nominal["thresholds"][device] for device in found}
        value = start + sum(found[device]["conditions"][str(index)][case]["slope"] * offsets[device] for device in found)
        predicted.append(value)
        squares.append((result["conditions"][str(index)][case] - value) ** 2)
    return measure.spread(predicted)[1], math.sqrt(sum(squares) / len(squares))


def offset_rows(variant, seeds):
    """Each device's threshold sigma from the kit's models against the sigma of its offsets in the seeds."""
    rows, figures = [], {}
    found = {corner: [jobs.load(jobs.seed_name(variant, 1, corner, seed)) for seed in range(1, seeds + 1)]
             for corner in jobs.CORNERS}
    for device, model, width, length in netlists.gate_devices(jobs.variant_folder(variant)):
        stated = netlists.mismatch_sigma(model, width, length)
        row, figures[device] = [device, netlists.stage_of(device), f"{width:.2f} x {length:.2f}", f"{stated * 1e3:.1f}"], {}
        for corner in jobs.CORNERS:
            nominal = jobs.load(jobs.nominal_name(variant, 1, corner))["thresholds"][device]
            _, sigma = measure.spread([result["thresholds"][device] - nominal for result in found[corner]])
            row.append(f"{sigma * 1e3:.1f}")
            figures[device][corner] = sigma
        figures[device]["stated"] = stated
        rows.append(row)
    return rows, figures


def share_tables(variant, seeds):
    """Stage shares of the variance at the least load, and the sensitivities' sigma against the seeds'."""
    share_rows, agreement_rows, figures = {}, [], []
    for corner in jobs.CORNERS:
        found = sensitivities(variant, corner)
        nominal = jobs.load(jobs.nominal_name(variant, 1, corner))
        for index in jobs.ALL:
            for case in CASES:
                if nominal["conditions"][index]["cases"][case]["value"] is None:
                    continue
                shared, rss = measure.shares(terms(found, index, case))
                stages = measure.group(shared, netlists.stage_of)
                figure = {"corner": corner, "condition": index, "case": case, "rss": rss,
                          "stages": {stage: share for stage, (_, share) in stages.items()}}
                try:
                    values = sample(variant, 1, corner, index, case, seeds)
                except WaveError as error:
                    agreement_rows.append([corner, condition_text(1, index), CASE_NAMES[case], ps(rss),
                                           f"failed: {error}", "-", "no", "-", "-"])
                    figures.append({**figure, "met": False, "failed": str(error)})
                else:
                    _, sigma = measure.spread(values)
                    ratio, met = measure.agreement(rss, sigma)
                    predicted, residual = linear_prediction(variant, corner, index, case, found, seeds)
                    agreement_rows.append([corner, condition_text(1, index), CASE_NAMES[case], ps(rss), ps(sigma),
                                           f"{ratio:.2f}", "yes" if met else "no", ps(predicted), ps(residual)])
                    figures.append({**figure, "sigma": sigma, "ratio": ratio, "met": met, "predicted": predicted,
                                    "residual": residual})
                if index in jobs.TRADE:
                    for stage, (_, share) in stages.items():
                        share_rows.setdefault(stage, {})[(corner, index, case)] = share
    columns = [(corner, index, case) for corner in jobs.CORNERS for index in jobs.TRADE for case in CASES]
    header = ["stage"] + [f"{corner} {jobs.SLEWS[jobs.CONDITIONS[index][1]] * 1e9:g} ns {CASE_NAMES[case]}"
                          for corner, index, case in columns]
    rows = [[stage] + [f"{share_rows[stage][column] * 100:.0f}%" if column in share_rows[stage] else "-"
                       for column in columns]
            for stage, _ in netlists.STAGES if stage in share_rows]
    return header, rows, agreement_rows, figures


def trade_rows(seeds):
    """The greater sigma of the two setups and of the two holds at X = 1 and the least load, with the costs."""
    rows, figures = [], {}
    for variant in ["kit", *jobs.VARIANTS]:
        sigmas, row = {}, [name_of(variant), variant_text(variant)]
        for corner in jobs.CORNERS:
            nominal = jobs.load(jobs.nominal_name(variant, 1, corner))
            for index in jobs.TRADE:
                for kind in ("setup", "hold"):
                    found, failed = [], []
                    for case in CASES:
                        if case.startswith(kind) and nominal["conditions"][index]["cases"][case]["value"] is not None:
                            try:
                                sigma = measure.spread(sample(variant, 1, corner, index, case, seeds))[1]
                            except WaveError as error:
                                failed.append(f"{CASE_NAMES[case]}: {error}")
                                continue
                            found.append({"case": case, "sigma": sigma})
                    if failed:
                        sigmas[f"{corner}_{index}_{kind}"] = {"failed": failed}
                        row.append("failed: " + "; ".join(failed))
                        continue
                    worst = measure.greatest(found, "sigma") if found else None
                    sigmas[f"{corner}_{index}_{kind}"] = worst
                    row.append(ps(worst["sigma"]) if worst else "-")
        setup = jobs.load(jobs.nominal_name(variant, 1, "ss"))["conditions"][0]["cases"]
        costs = jobs.load(jobs.costs_name(variant))
        fo3 = costs["fo3"]
        row += [ps(setup["setup_rise"]["value"]), ps(setup["setup_fall"]["value"]),
                f"{costs['clock_capacitance']['high'] * 1e15:.2f}", ps(fo3["rise"]), ps(fo3["fall"]),
                f"{fo3['energy_high'] * 1e15:.1f}", f"{fo3['energy_low'] * 1e15:.1f}"]
        rows.append(row)
        figures[variant] = {"sigma": sigmas, "setup_ss": {case: setup[case]["value"] for case in ("setup_rise", "setup_fall")},
                            "clock_capacitance": costs["clock_capacitance"], "fo3": fo3}
    header = ["cell", "fingers"]
    header += [f"sigma {corner} {kind}, {jobs.SLEWS[jobs.CONDITIONS[index][1]] * 1e9:g} ns"
               for corner in jobs.CORNERS for index in jobs.TRADE for kind in ("setup", "hold")]
    header += ["setup ss, GATE rising", "setup ss, GATE falling", "C(CLK) tt (fF)", "FO3 rise tt", "FO3 fall tt",
               "energy, GATE high (fJ)", "energy, GATE low (fJ)"]
    return header, rows, figures


def variant_text(variant):
    if variant == "kit":
        return "sky130_fd_sc_hd__dlclkp_1"
    fingers = jobs.VARIANTS[variant]
    changed = {stage: count for stage, count in fingers.items() if jobs.INITIAL.get(stage) != count}
    return ", ".join(f"{stage} {count}" for stage, count in sorted(changed.items())) or "initial"


def write(seeds=jobs.SEEDS):
    name = commit()
    with tempfile.TemporaryDirectory() as scratch:
        check_family(pathlib.Path(scratch))
    spread, spread_figures = spread_rows(seeds)
    trade_header, trade, trade_figures = trade_rows(seeds)
    offsets, offset_figures = offset_rows("initial", seeds)
    pulses, pulse_figures = pulse_rows(seeds)
    lines = ["# Enable latch spread study", "",
             f"Written by `python3 -m study.enable_spread report` at commit {name} from the jobs in "
             f"build/study/enable_spread/, {seeds} seeds at tt and ss with the kit's tt_mm and ss_mm sections.", "",
             "## Spread of the full-pulse setup and hold (ps)", "",
             *table(["cell", "X", "corner", "load, CLK slew", "case", "nominal", "mean", "sigma", "least", "greatest"],
                    spread),
             "## GCLK pulse over the CLK high phase with GATE high, under mismatch", "",
             *table(["cell", "X", "corner", "load, CLK slew", "mean", "sigma", "least over the seeds", "its seed",
                     "seeds under 1.0"], pulses)]
    share_figures = {}
    for variant in ("initial", jobs.CHOSEN):
        share_header, shares, agreements, share_figures[variant] = share_tables(variant, seeds)
        lines += [f"## Shares of the variance by stage, dlclkp_1 ({name_of(variant)}), least load", "",
                  *table(share_header, shares),
                  f"## Root sum of squares of the sensitivities against the seeds' sigma, {name_of(variant)} (ps)", "",
                  *table(["corner", "load, CLK slew", "case", "from sensitivities", f"{seeds} seeds", "ratio",
                          "within 20%", "sigma predicted from the seeds' offsets", "RMS error of that prediction"],
                         agreements)]
    lines += [f"## Threshold offsets of dlclkp_1 ({name_of('initial')}) in the seeds (mV)", "",
              *table(["device", "stage", "W x L (um)", "sigma of the kit's models",
                      *(f"sigma of {seeds} seeds, {corner}" for corner in jobs.CORNERS)], offsets),
              "## Trade of the sizes, dlclkp_1 at the least load (sigma in ps, the greater of the two edges)", "",
              *table(trade_header, trade)]
    (HERE / "report.md").write_text("\n".join(lines))
    summary = {"commit": name, "seeds": seeds, "spread": spread_figures, "shares": share_figures,
               "trade": trade_figures, "offsets": offset_figures, "pulses": pulse_figures}
    (HERE / "summary.json").write_text(json.dumps(summary, indent=1))
    print(f"study: wrote {HERE / 'report.md'} and summary.json", flush=True)
