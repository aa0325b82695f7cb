"""Measurements, rules and netlists of the clock gate study"""

import math

import numpy
import pytest

from char.waves import WaveError
from study.clock_gate import measure, netlists


# C(CLK) per X
def test_clock_capacitance_per_drive():
    # 10 fF of CLK load at X = 2 and 1.8 V moves 18 fC on each edge
    assert measure.clock_capacitance(18e-15, 18e-15, 1.8, 2) == pytest.approx(5e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("rise, fall", [(-18e-15, 18e-15), (18e-15, 0.0), (float("nan"), 18e-15)])
def test_clock_capacitance_refuses_a_wrong_sign_or_missing_charge(rise, fall):
    with pytest.raises(WaveError):
        measure.clock_capacitance(rise, fall, 1.8, 1)


@pytest.mark.parametrize("values, expected", [([1.0, 1.05], 0.05), ([1.05, 1.0], 0.05), ([2.0, 1.0, 1.5], 1.0)])
def test_spread_in_either_order(values, expected):
    assert measure.spread(values) == pytest.approx(expected)


def test_spread_just_past_the_limit():
    assert measure.spread([1.0, 1.0499]) <= measure.SPREAD_LIMIT
    assert measure.spread([1.0, 1.0501]) > measure.SPREAD_LIMIT


@pytest.mark.parametrize("values", [[1.0], [1.0, 0.0], [1.0, float("inf")]])
def test_spread_refuses_too_few_or_bad_values(values):
    with pytest.raises(WaveError):
        measure.spread(values)


# Pulse ratio
def test_pulse_ratio_just_past_one_on_either_side():
    assert measure.pulse_ratio(1.0, 5.0005e-9, 5e-9) >= measure.PULSE_LIMIT
    assert measure.pulse_ratio(1.0, 4.9995e-9, 5e-9) < measure.PULSE_LIMIT


def test_runt_pulse_counts_as_width_zero():
    assert measure.pulse_ratio(0.89, 5.1e-9, 5e-9) == 0.0
    assert measure.pulse_ratio(0.91, 5.1e-9, 5e-9) == pytest.approx(1.02)


@pytest.mark.parametrize("peak, gated, clock", [(1.0, 5e-9, 0.0), (1.0, float("nan"), 5e-9), (None, 5e-9, 5e-9)])
def test_pulse_ratio_refuses_bad_input(peak, gated, clock):
    with pytest.raises(WaveError):
        measure.pulse_ratio(peak, gated, clock)


# Worst pick over loads, slews and corners
POINTS = [{"corner": "tt", "load_pf": 0.0005, "clock_slew": 1e-11, "ratio": 1.003},
          {"corner": "ss", "load_pf": 0.1529, "clock_slew": 1.5e-9, "ratio": 0.998},
          {"corner": "fs", "load_pf": 0.0005, "clock_slew": 1.5e-9, "ratio": 1.020}]


@pytest.mark.parametrize("order", [POINTS, POINTS[::-1], POINTS[1:] + POINTS[:1]])
def test_worst_pick_in_any_order(order):
    assert measure.worst(order, "ratio")["corner"] == "ss"


def test_worst_pick_refuses_nothing_or_a_gap():
    with pytest.raises(WaveError):
        measure.worst([], "ratio")
    with pytest.raises(WaveError):
        measure.worst([{"ratio": 1.0}, {"ratio": None}], "ratio")


# Regeneration time constant of X = 2 and 4 against X = 1
@pytest.mark.parametrize("x1, other, passes", [(53.3e-12, 55.96e-12, True), (53.3e-12, 55.98e-12, False),
                                               (55.96e-12, 53.3e-12, True), (56.2e-12, 53.3e-12, False),
                                               (53.3e-12, 50.64e-12, True), (53.3e-12, 50.62e-12, False)])
def test_time_constant_rule_just_inside_and_past_five_percent_in_either_order(x1, other, passes):
    assert measure.tau_met(measure.tau_change(x1, other)) is passes


def test_time_constant_is_read_from_a_fit():
    fit = {"fit": {"tau": 53.3e-12, "distances": [1e-13, 1e-12, 1e-11], "delays": [1, 2, 3]}}
    assert measure.time_constant(fit) == 53.3e-12


@pytest.mark.parametrize("result", [{}, {"fit": None}, {"fit": {"distances": [1, 2, 3]}},
                                    {"fit": {"tau": "fast", "distances": [1, 2, 3]}},
                                    {"fit": {"tau": float("nan"), "distances": [1, 2, 3]}},
                                    {"fit": {"tau": -1e-12, "distances": [1, 2, 3]}},
                                    {"fit": {"tau": 5e-11, "distances": [1, 2]}}])
def test_missing_or_garbled_time_constant_fit_fails(result):
    with pytest.raises(WaveError):
        measure.time_constant(result)


def test_time_constant_change_refuses_a_bad_value():
    with pytest.raises(WaveError):
        measure.tau_change(0.0, 53e-12)
    with pytest.raises(WaveError):
        measure.tau_change(53e-12, float("inf"))


# Setup and hold against the kit's
@pytest.mark.parametrize("ours, kit, passes", [(79.9e-12, 100e-12, True), (80.1e-12, 100e-12, False),
                                               (100e-12, 125.1e-12, True), (100e-12, 124.9e-12, False)])
def test_kit_relative_setup_just_inside_and_past_the_factor(ours, kit, passes):
    assert (measure.setup_ratio(ours, kit) <= measure.SETUP_FACTOR) is passes


def test_kit_relative_setup_refuses_a_kit_setup_that_is_not_positive():
    with pytest.raises(WaveError):
        measure.setup_ratio(50e-12, 0.0)
    with pytest.raises(WaveError):
        measure.setup_ratio(50e-12, -20e-12)


@pytest.mark.parametrize("ours, kit, passes", [(0.1e-12, -127.5e-12, False), (-0.1e-12, -127.5e-12, True),
                                               (-46.2e-12, -127.5e-12, True), (10.1e-12, 10e-12, False),
                                               (9.9e-12, 10e-12, True)])
def test_hold_at_most_the_greater_of_zero_and_the_kit(ours, kit, passes):
    assert (ours <= measure.hold_bound(kit)) is passes


@pytest.mark.parametrize("boundaries, expected", [({0.0: True, 0.01: True}, 0.0), ({0.01: True, 0.0: False}, 0.01),
                                                  ({0.0: False, 0.01: True}, 0.01)])
def test_least_allowance_that_gives_the_kit_a_boundary_in_either_order(boundaries, expected):
    assert measure.least_allowance(boundaries) == expected


@pytest.mark.parametrize("boundaries", [{}, {0.0: False, 0.01: False}])
def test_least_allowance_refuses_none_found(boundaries):
    with pytest.raises(WaveError):
        measure.least_allowance(boundaries)


def test_kit_without_a_boundary_is_compared_at_the_least_load_and_reported():
    points = [{"load_pf": 0.5081, "ours": 60e-12, "kit": None}, {"load_pf": 0.0005, "ours": 70e-12, "kit": 150e-12}]
    compared = measure.kit_comparisons(points)
    assert [point["load_pf"] for point in compared] == [0.0005, 0.5081]
    assert [point["kit_failure"] for point in compared] == [False, True]
    assert measure.setup_ratio(compared[0]["ours"], compared[0]["kit"]) == pytest.approx(70 / 150)


def test_ours_without_a_boundary_is_reported_as_ours():
    points = [{"load_pf": 0.0005, "ours": 70e-12, "kit": 150e-12}, {"load_pf": 0.1529, "ours": None, "kit": 90e-12}]
    assert [point["ours_failure"] for point in measure.kit_comparisons(points)] == [False, True]


@pytest.mark.parametrize("points", [[], [{"load_pf": 0.0005, "ours": 70e-12, "kit": None},
                                         {"load_pf": 0.1529, "ours": 60e-12, "kit": 90e-12}],
                                    [{"load_pf": float("nan"), "ours": 70e-12, "kit": 150e-12}]])
def test_kit_comparison_refuses_no_load_or_no_kit_boundary_at_the_least_load(points):
    with pytest.raises(WaveError):
        measure.kit_comparisons(points)


# GCLK while gated
def test_bump_just_under_and_past_a_tenth_of_vdd():
    assert measure.bump_share(0.1799, 1.8) < measure.BUMP_LIMIT
    assert not measure.bump_share(0.1801, 1.8) < measure.BUMP_LIMIT


def test_bump_peak_is_taken_from_the_start_on():
    time = [0.0, 1.0, 2.0, 3.0]
    assert measure.peak_after(time, [1.5, 0.0, 0.03, 0.01], 1.0) == 0.03
    assert measure.peak_after(time, [0.0, 0.01, 0.03, 0.5], 1.0) == 0.5


@pytest.mark.parametrize("time, wave, start", [([0.0, 1.0], [0.0, 0.1], 2.0), ([0.0, 1.0], [0.0, float("nan")], 0.0)])
def test_bump_peak_refuses_a_short_or_garbled_waveform(time, wave, start):
    with pytest.raises(WaveError):
        measure.peak_after(time, wave, start)


# Ring error
def test_ring_error_from_a_known_pair():
    assert measure.ring_error(1020.0, 1000.0) == pytest.approx(2.0)
    assert measure.ring_error(1000.0, 1020.0) == pytest.approx(-1.9608, abs=1e-4)


@pytest.mark.parametrize("stepup, reference", [(0.0, 1000.0), (1000.0, -1.0), (float("nan"), 1000.0)])
def test_ring_error_refuses_bad_periods(stepup, reference):
    with pytest.raises(WaveError):
        measure.ring_error(stepup, reference)


# ngspice output
FIGURES = ("period_stepup_ps", "period_reference_ps", "period_error_pct")
PRINTED = ["stdout period_stepup_ps            =  1.531230e+03",
           "stdout period_reference_ps         =  1.544460e+03",
           "stdout period_error_pct            =  -8.56769e-01"]


def test_figures_are_read():
    found = measure.read_figures(["stdout Circuit: ring", *PRINTED], FIGURES)
    assert found["period_error_pct"] == pytest.approx(-0.856769)


@pytest.mark.parametrize("lines, message", [
    (PRINTED[:2], "printed no period_error_pct"),
    (PRINTED[:2] + ["stdout period_error_pct = failed"], "not a number"),
    (PRINTED[:2] + ["stdout period_error_pct = nan"], "finite"),
    (PRINTED + PRINTED[2:], "printed twice"),
    ([], "printed no"),
])
def test_missing_or_garbled_figures_fail(lines, message):
    with pytest.raises(WaveError, match=message):
        measure.read_figures(lines, FIGURES)


# Netlists
CDL = """* a gate
.SUBCKT rlg12t__dlclkp_2 CLK GATE GCLK VGND VNB VPB VPWR
XMNC0 ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNT s ckn gn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA0 nb CLK na0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA1 nb CLK na1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNE0 en s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS rlg12t__dlclkp_2
"""
LATCH = {"gn": 1.5e-15, "gp": 1.1e-15, "db": 1.86e-15, "s": 2.35e-15, "m": 1.2e-15, "nx": 0.04e-15, "px": 0.55e-15}


def test_drawn_wiring_maps_latch_nets_and_scales_the_rest():
    text = netlists.subckt(CDL, "rlg12t__dlclkp_2")
    assert netlists.fingers(text) == 2
    wiring = netlists.drawn_wiring(text, 2, LATCH)
    assert wiring["ckn"] == LATCH["gn"] and wiring["gn"] == LATCH["db"] and wiring["s"] == LATCH["s"]
    assert wiring["nb"] == pytest.approx(2 * 2.35e-15, rel=1e-9, abs=0) and wiring["en"] == pytest.approx(2 * 2.35e-15, rel=1e-9, abs=0)
    assert wiring["na0"] == LATCH["nx"]


def test_drawn_wiring_refuses_an_unknown_net():
    with pytest.raises(netlists.NetlistError, match="no wiring rule for net zz"):
        netlists.drawn_wiring(CDL.replace("en s VGND", "zz s VGND"), 2, LATCH)


def extracted_folders(tmp_path, drawn=(1, 4)):
    """A schematic folder with the CDL above as every gate and inverter, and an extracted folder with the drawn drives."""
    schematic, extracted = tmp_path / "schematic", tmp_path / "extracted"
    schematic.mkdir()
    extracted.mkdir()
    for drive, name in netlists.GATES.items():
        (schematic / f"{name}.cdl").write_text(CDL.replace("rlg12t__dlclkp_2", name))
    for name in netlists.INVERTERS.values():
        (schematic / f"{name}.cdl").write_text(f".SUBCKT {name} A VGND VNB VPB VPWR Y\n.ENDS {name}\n")
    for drive in drawn:
        name = netlists.GATES[drive]
        (extracted / f"{name}.spice").write_text(f".subckt {name} CLK GATE GCLK VGND VNB VPB VPWR\n"
                                                 f"Cw0 nb GCLK {drive}e-15\n.ends\n")
    latch = [f"Cw{k} {net} VGND {value}" for k, (net, value) in enumerate(LATCH.items())]
    (extracted / f"{netlists.DRAWN_LATCH}.spice").write_text("\n".join(latch) + "\n")
    return schematic, extracted


def test_extracted_library_takes_the_drawn_gates_as_extracted_and_wires_the_rest(tmp_path, monkeypatch):
    schematic, extracted = extracted_folders(tmp_path)
    monkeypatch.setattr(netlists, "EXTRACTED", extracted)
    text = netlists.library("ours", "extracted", schematic, schematic)
    assert "Cw0 nb GCLK 1e-15" in text and "Cw0 nb GCLK 4e-15" in text
    dlclkp_2 = netlists.subckt(text, "rlg12t__dlclkp_2")
    assert "Cwire_nb nb VGND 4.7e-15" in dlclkp_2 and "Cw0" not in dlclkp_2


def test_extracted_library_refuses_a_missing_extracted_gate(tmp_path, monkeypatch):
    schematic, extracted = extracted_folders(tmp_path, drawn=(1,))
    monkeypatch.setattr(netlists, "EXTRACTED", extracted)
    with pytest.raises(netlists.NetlistError, match="rlg12t__dlclkp_4.spice is missing"):
        netlists.library("ours", "extracted", schematic, schematic)


def test_node_wiring_puts_half_a_femtofarad_on_every_internal_net():
    wired = netlists.wired(netlists.subckt(CDL, "rlg12t__dlclkp_2"), netlists.node_wiring(CDL, 2, None))
    caps = [line for line in wired.splitlines() if line.startswith("Cwire_")]
    assert len(caps) == 7 and all(line.endswith(" 5e-16") for line in caps)
    assert wired.rstrip().endswith(".ENDS rlg12t__dlclkp_2")


def test_wire_caps_count_a_coupling_on_both_nets():
    caps = netlists.wire_caps("Cw0 s m 1e-16\nCw1 s VGND 2e-16\n")
    assert caps["s"] == pytest.approx(3e-16, rel=1e-9, abs=0) and caps["m"] == pytest.approx(1e-16, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["X0 a b c d e\n", "Cw0 s m garbled\n"])
def test_wire_caps_refuse_a_netlist_without_them(text):
    with pytest.raises(netlists.NetlistError):
        netlists.wire_caps(text)


# NAND2 output wire per drive of the drawn clock gates: one drive carries
# 1.4 fF a drive on nb, and the other 0.2999 or 0.3001 fF a drive more
def nb_netlist(femtofarads):
    return f"Cw0 nb GCLK {femtofarads * 0.6e-15:.6e}\nCw1 VGND nb {femtofarads * 0.4e-15:.6e}\nCw2 s m 1e-16\n"


@pytest.mark.parametrize("extra, within", [(0.2999, True), (0.3001, False)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_nb_wire_spread_just_inside_and_past_the_limit(extra, within, wide_first):
    texts = {1: nb_netlist(1.4), 4: nb_netlist(4 * (1.4 + extra))}
    if not wide_first:
        texts = {1: nb_netlist(1.4 + extra), 4: nb_netlist(4 * 1.4)}
    per = netlists.wire_per_drive(texts)
    difference, wide, narrow = netlists.wire_spread(per)
    assert difference == pytest.approx(extra * 1e-15, rel=1e-4, abs=0)
    assert (wide, narrow) == ((4, 1) if wide_first else (1, 4))
    assert (difference <= netlists.WIRE_SPREAD_FF * 1e-15) == within


def test_nb_wire_per_drive_against_a_hand_sum():
    per = netlists.wire_per_drive({4: "Cw0 nb GCLK 2e-15\nCw1 CLK nb 1e-15\nCw2 nb VPWR 1e-15\n",
                                   1: "Cw0 nb GCLK 1e-15\n"})
    assert per[4] == pytest.approx(1e-15, rel=1e-9, abs=0) and per[1] == pytest.approx(1e-15, rel=1e-9, abs=0)


def test_nb_wire_refuses_a_netlist_without_the_net():
    with pytest.raises(netlists.NetlistError, match="drive 4 has no wiring on nb"):
        netlists.wire_per_drive({1: nb_netlist(1.4), 4: "Cw0 s m 1e-16\n"})


def test_nb_wire_refuses_a_garbled_capacitor_and_a_single_drive(tmp_path):
    with pytest.raises(netlists.NetlistError, match="garbled wire capacitor"):
        netlists.wire_per_drive({1: nb_netlist(1.4), 4: "Cw0 nb GCLK 1.4f.f\n"})
    with pytest.raises(netlists.NetlistError, match="two drives"):
        netlists.wire_spread({1: 1.4e-15})
    with pytest.raises(netlists.NetlistError, match="missing"):
        netlists.extracted_wire(folder=tmp_path)


def test_adapter_refuses_other_ports():
    kit = ".subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR Q\n.ends\n"
    with pytest.raises(netlists.NetlistError, match="ports"):
        netlists.adapter("rlg12t__dlclkp_1", "sky130_fd_sc_hd__dlclkp_1", "clkgate", kit)


# C(CLK) on the study's bench, with a capacitor standing in for the gate
STAND_IN = """.subckt rlg12t__dlclkp_2 CLK GATE GCLK VGND VNB VPB VPWR
Cclock CLK VGND 20f
Rgate GATE VGND 1meg
Rout GCLK VGND 1meg
.ends rlg12t__dlclkp_2
"""


def test_clock_capacitance_of_a_known_capacitor(tmp_path):
    from study.clock_gate import benches
    from study.feedback_length import jobs
    corner = jobs.corner_settings("tt")
    bench = benches.StudyGate(tmp_path, 2, corner, "ours", "stand-in", STAND_IN, with_fo3=False)
    bench.condition(0.0005, benches.CHARGE_SLEW)
    rise, fall = bench.clock_charge(True)
    per_drive = measure.clock_capacitance(rise, fall, corner["vdd"], 2)
    print(f"clock gate: 20 fF at X = 2 measures {per_drive * 1e15:.3f} fF per X")
    assert per_drive == pytest.approx(10e-15, rel=0.01, abs=0)
    assert per_drive != pytest.approx(5e-15, rel=0.01, abs=0) and per_drive != pytest.approx(20e-15, rel=0.01, abs=0)


def test_missing_schematic_or_subcircuit_fails(tmp_path):
    with pytest.raises(netlists.NetlistError, match="missing"):
        netlists.library("ours", "node", tmp_path, tmp_path)
    with pytest.raises(netlists.NetlistError, match="no subcircuit rlg12t__dlclkp_4"):
        netlists.subckt(CDL, "rlg12t__dlclkp_4")


# The kit-relative table of the report
def search(loads, cases):
    return {"constraints": [{"load_pf": load, "cases": {case: {"value": value} for case, value in found.items()}}
                            for load, found in zip(loads, cases)]}


def kit_relative_jobs(kit_setup_at_greatest, kit_no_allowance_at_ss):
    from study.clock_gate import jobs
    found = {}
    for source, wiring, allowance in jobs.CONSTRAINTS:
        for drive in jobs.SETUP_DRIVES:
            for corner in jobs.SETUP_CORNERS:
                if source == "kit":
                    least = {"setup_rise": 100e-12, "setup_fall": 150e-12, "hold_fall": -150e-12, "hold_rise": -120e-12}
                    greatest = {**least, "setup_rise": kit_setup_at_greatest}
                    if corner == "ss" and not allowance:
                        least = {**least, "setup_rise": kit_no_allowance_at_ss}
                else:
                    least = {"setup_rise": 70e-12, "setup_fall": 60e-12, "hold_fall": -50e-12, "hold_rise": -40e-12}
                    greatest = dict(least)
                found[(source, wiring, drive, corner, allowance)] = search(jobs.LOADS[drive], [least, greatest])
    return found


def test_report_compares_a_kit_without_a_boundary_at_the_least_load_and_lists_it():
    from study.clock_gate import report
    rows, verdicts, allowances = report.kit_relative(kit_relative_jobs(None, None))
    assert allowances == {"x1_tt": 0.0, "x1_ss": 0.01, "x2_tt": 0.0, "x2_ss": 0.01, "x4_tt": 0.0, "x4_ss": 0.01}
    failures = [row for row in rows if row[-2].startswith("kit has no boundary")]
    assert len(failures) == 2 * 3 * 2 and all(row[5] == "setup_rise" for row in failures)
    for wiring in ("node", "drawn"):
        assert verdicts[wiring]["met"] and len(verdicts[wiring]["kit_failures"]) == 3 * 2
        assert verdicts[wiring]["worst_setup"]["ratio"] == pytest.approx(0.7)


def test_report_fails_a_setup_past_the_factor_at_a_load_where_the_kit_has_one():
    from study.clock_gate import report
    _, verdicts, _ = report.kit_relative(kit_relative_jobs(80e-12, 90e-12))
    assert not verdicts["node"]["met"]
    assert {entry["load_pf"] for entry in verdicts["node"]["unmet"]} == {0.152903, 0.2957252, 0.5081275}
    assert verdicts["node"]["worst_setup"]["ratio"] == pytest.approx(70 / 80)


@pytest.mark.parametrize("taus, drive, met", [({1: 53e-12, 2: 50e-12, 4: 54e-12}, 2, False),
                                              ({1: 53e-12, 2: 54e-12, 4: 50e-12}, 4, False),
                                              ({1: 53e-12, 2: 52e-12, 4: 55.5e-12}, 4, True)])
def test_report_takes_the_time_constant_furthest_from_x1_on_either_side(taus, drive, met):
    from study.clock_gate import jobs, report
    fits = {(wiring, x, corner): {"fit": {"tau": taus[x], "distances": [1, 2, 3]}}
            for wiring in jobs.WIRINGS for x in jobs.SETUP_DRIVES for corner in jobs.SETUP_CORNERS}
    _, verdicts = report.time_constants(fits)
    assert verdicts["node"]["drive"] == drive and verdicts["node"]["met"] is met


def middle_jobs(excess):
    from study.clock_gate import jobs
    least = {"setup_rise": 150e-12, "setup_fall": 120e-12, "hold_fall": -60e-12, "hold_rise": -50e-12}
    middle = [{case: (None if excess is None else value + excess * (index == 1)) for case, value in least.items()}
              for index in range(3)]
    found = {("ours", wiring, jobs.MIDDLE_DRIVE, jobs.MIDDLE_CORNER, 0.0): search(jobs.LOADS[4], [least, least])
             for wiring in jobs.WIRINGS}
    middles = {wiring: search(jobs.MIDDLE_LOADS, middle) for wiring in jobs.WIRINGS}
    return found, middles


@pytest.mark.parametrize("excess, met", [(0.0, True), (-5e-12, True), (0.30e-12, True), (0.33e-12, False),
                                         (None, False)])
def test_report_middle_loads_bounded_by_the_least_load_within_one_step(excess, met):
    from study.clock_gate import report
    _, verdicts = report.middle_loads(*middle_jobs(excess))
    assert verdicts["drawn"]["met"] is met


def test_report_refuses_kit_and_our_searches_at_different_counts_of_loads():
    from study.clock_gate import jobs, report
    found = kit_relative_jobs(None, None)
    key = ("kit", "extracted", 1, "tt", 0.0)
    found[key] = {"constraints": found[key]["constraints"][:1]}
    with pytest.raises(WaveError, match="different counts of loads"):
        report.kit_relative(found)


# Results of the extracted study: every figure inside its rule, then one
# figure moved just past it
def extracted_results(high4=4.75e-15 * 1.0499, ratio=1.0001, bump=0.0999, mixed=1.99, half=4.01):
    from study.clock_gate import jobs
    from study.feedback_length.jobs import corner_settings
    found = {}
    for drive in netlists.EXTRACTED_DRIVES:
        for corner in jobs.CORNERS:
            vdd = corner_settings(corner)["vdd"]
            found[drive, corner] = {
                "clock_capacitance": {"high": high4 if drive == 4 else 4.75e-15, "low": 4.1e-15},
                "pulses": [{"ratio": 1.003}, {"ratio": ratio if drive == 4 else 1.0025}],
                "bump": [{"peak": 0.01 * vdd}, {"peak": bump * vdd if drive == 4 else 0.02 * vdd}]}
    rings = {(variant, corner): {"period_reference_ps": 1000.0, "period_stepup_ps": 1000.0 + 10 * change,
                                 "change_pct": change}
             for variant, change in (("mixed", mixed), ("half_mixed", half)) for corner in jobs.RING_CORNERS}
    return found, rings


def test_extracted_summary_meets_every_rule_just_inside_its_limit():
    from study.clock_gate import report
    lines, unmet = report.extracted_summary(*extracted_results())
    assert unmet == []
    assert "| tt | high | 4.75 | 4.99 | 5.0 |" in lines and "| tt | low | 4.10 | 4.10 | 0.0 |" in lines
    assert "| ss | 1.0025 | 1.0001 |" in lines and "| ff | 2.0 | 10.0 |" in lines
    assert "| mixed | tt | 1000.0 | 1019.9 | +1.99 |" in lines and "| half_mixed | ss | 1000.0 | 1040.1 | +4.01 |" in lines


@pytest.mark.parametrize("moved, expected", [
    ({"high4": 4.75e-15 * 1.0501}, "C(CLK) per X spreads by 5.0% at tt with GATE high"),
    ({"high4": 4.75e-15 / 1.0501}, "C(CLK) per X spreads by 5.0% at tt with GATE high"),
    ({"ratio": 0.9999}, "the GCLK pulse of X = 4 at tt is 0.9999"),
    ({"bump": 0.1}, "the gated bump of X = 4 at tt is 10.0% of VDD"),
    ({"mixed": -2.01}, "the mixed ring errs by -2.01% at tt, past 2%"),
    ({"half": -3.99}, "the half_mixed ring errs by -3.99% at tt, not past 4%"),
])
def test_extracted_summary_lists_a_rule_just_past_its_limit(moved, expected):
    from study.clock_gate import report
    _, unmet = report.extracted_summary(*extracted_results(**moved))
    assert unmet and unmet[0].startswith(expected)


def test_extracted_summary_refuses_a_missing_or_garbled_result(monkeypatch):
    from study.clock_gate import jobs, report
    found, rings = extracted_results()
    del found[4, "ss"]
    with pytest.raises(KeyError):
        report.extracted_summary(found, rings)
    found, rings = extracted_results()
    found[1, "tt"]["clock_capacitance"]["high"] = float("nan")
    with pytest.raises(WaveError):
        report.extracted_summary(found, rings)

    def missing(name):
        raise WaveError(f"{name} is missing; run python3 -m study.clock_gate extracted")
    monkeypatch.setattr(jobs, "load", missing)
    with pytest.raises(WaveError, match="gate_ours_extracted_x1_tt is missing"):
        report.extracted_tables()
