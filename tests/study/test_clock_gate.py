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


# Setup growth from X = 1 to X = 4
@pytest.mark.parametrize("x1, x4, passes", [(100.0, 104.9, True), (100.0, 105.1, False),
                                            (-80.0, -76.1, True), (-80.0, -75.9, False),
                                            (105.1, 100.0, True)])
def test_setup_growth_just_past_the_limit(x1, x4, passes):
    assert (measure.setup_growth(x1, x4) <= measure.SETUP_GROWTH_LIMIT) is passes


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
