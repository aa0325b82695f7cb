"""Latch searches, criteria and Liberty figures"""

import copy
import math

import numpy
import pytest

from char import axes, latch, liberty
from char.spice import SpiceError

VDD = 1.8
TIME = numpy.linspace(0, 2e-9, 2001)


def counted(boundary):
    """A pass function that passes at and above boundary and counts its calls."""
    calls = []

    def passes(value):
        calls.append(value)
        return value >= boundary
    return passes, calls


# Bracketed searches

@pytest.mark.parametrize("guess", [-20e-12, 13e-12, 55e-12])
def test_least_pass_finds_the_boundary_from_a_bracket_around_the_guess(guess):
    passes, calls = counted(17.3e-12)
    found = latch.least_pass(passes, guess, 50e-12, 10, "setup")
    assert 17.3e-12 <= found <= 17.3e-12 + 100e-12 / 2 ** 10
    assert len(calls) == 2 + 10


@pytest.mark.parametrize("boundary", [-300e-12, 280e-12])
def test_least_pass_widens_a_bracket_that_misses_either_way(boundary):
    passes, _ = counted(boundary)
    found = latch.least_pass(passes, 0.0, 25e-12, 10, "hold")
    assert boundary <= found < boundary + 1e-12


def test_least_pass_stops_after_its_widenings():
    passes, calls = counted(1.0)
    with pytest.raises(latch.LatchError, match="setup at GATE slew 0.01 ns: no boundary between .* after 4 widenings"):
        latch.least_pass(passes, 0.0, 25e-12, 10, "setup at GATE slew 0.01 ns")
    assert len(calls) == 2 + 4


def test_least_pass_that_always_passes_fails():
    with pytest.raises(latch.LatchError, match="no boundary"):
        latch.least_pass(lambda value: True, 0.0, 25e-12, 10, "hold")


def test_least_pass_at_its_floor_takes_the_floor():
    passes, calls = counted(-1.0)
    assert latch.least_pass(passes, 1e-9, 1e-9, 10, "pulse", floor=16.7e-12) == 16.7e-12
    assert calls == [16.7e-12]


def test_least_pass_never_tries_below_its_floor():
    passes, calls = counted(30e-12)
    found = latch.least_pass(passes, 0.0, 100e-12, 10, "pulse", floor=16.7e-12)
    assert 30e-12 <= found < 30.2e-12
    assert min(calls) == 16.7e-12


def test_grid_takes_each_bracket_from_its_neighbour():
    slews = [0.01, 0.5, 1.5]
    boundaries = {(g, d): 20e-12 + 0.3 * latch.ramp(d) - 0.2 * latch.ramp(g) for g in slews for d in slews}
    calls = []

    def make(gate_slew, d_slew):
        def passes(value):
            calls.append((gate_slew, d_slew))
            return value >= boundaries[gate_slew, d_slew]
        return passes

    found = latch.search_grid(make, slews, slews, "setup")
    for i, gate_slew in enumerate(slews):
        for j, d_slew in enumerate(slews):
            assert boundaries[gate_slew, d_slew] <= found[i][j] < boundaries[gate_slew, d_slew] + 2e-12
            if (i, j) != (0, 0):
                assert calls.count((gate_slew, d_slew)) == 2 + latch.STEPS


# Stimulus

def test_pwl_joins_edges_that_touch_and_refuses_overlap():
    ramp = 10e-12
    points = latch.pwl(1, [(100e-12, 0, ramp), (110e-12, 1, ramp)], VDD)
    assert points == pytest.approx([0, VDD, 95e-12, VDD, 105e-12, 0, 115e-12, VDD, 1.0, VDD])
    with pytest.raises(latch.LatchError, match="overlaps the one before it"):
        latch.pwl(1, [(100e-12, 0, ramp), (109e-12, 1, ramp)], VDD)


def test_pulse_narrower_than_its_ramp_is_refused():
    bench = type("Bench", (), {"vdd": VDD})()
    with pytest.raises(latch.LatchError, match="cannot reach the rail"):
        latch.Latch(bench, 1).pulse_run("rise", 0.5e-9, 0.5)


# Criteria, each just inside and just past its limit

def edge(at, level_from, level_to, ramp=40e-12):
    share = numpy.clip((TIME - at) / ramp + 0.5, 0, 1)
    return level_from + (level_to - level_from) * share


@pytest.mark.parametrize("late, passes", [(1.099, True), (1.101, False)])
def test_follows_allows_a_tenth_of_the_delay_late(late, passes):
    reference = 200e-12
    q = edge(0.5e-9 + late * reference, 0, VDD)
    assert latch.follows(TIME, q, VDD, "rise", 0.5e-9, reference) is passes


@pytest.mark.parametrize("end, passes", [(0.101 * VDD, False), (0.099 * VDD, True)])
def test_follows_needs_a_full_swing(end, passes):
    q = edge(0.7e-9, VDD, end)
    assert latch.follows(TIME, q, VDD, "fall", 0.5e-9, 200e-12) is passes


def test_follows_refuses_an_edge_the_wrong_way():
    assert latch.follows(TIME, edge(0.7e-9, VDD, 0), VDD, "rise", 0.5e-9, 200e-12) is False


@pytest.mark.parametrize("glitch, passes", [(0.099, True), (0.101, False)])
def test_stands_allows_a_tenth_of_vdd(glitch, passes):
    q = numpy.minimum(edge(0.5e-9, 0, glitch * VDD), edge(0.9e-9, glitch * VDD, 0))
    assert latch.stands(TIME, q, VDD, "rise") is passes
    assert latch.stands(TIME, VDD - q, VDD, "fall") is passes


@pytest.mark.parametrize("q", [numpy.full(5, VDD), [0.0, float("nan")] * 1001])
def test_criteria_refuse_a_garbled_waveform(q):
    with pytest.raises(ValueError):
        latch.stands(TIME, q, VDD, "rise")
    with pytest.raises(ValueError):
        latch.follows(TIME, q, VDD, "rise", 0.5e-9, 200e-12)


# Liberty figures from measurements

def point():
    edges = {"delay": 150e-12, "slew": 1e-9, "supply": -20e-15, "ground": 20e-15, "end": VDD}
    found = {f"{name}1": value for name, value in edges.items()}
    found.update({f"{name}2": value for name, value in edges.items()})
    found.update(input1=-5e-15, input2=5e-15, end2=0.0)
    return found


def toggles(input_charge=5e-15):
    edges = [{"supply": -10e-15, "ground": 10e-15, "input": -input_charge, "window": 1e-9},
             {"supply": -10e-15, "ground": 10e-15, "input": input_charge, "window": 1e-9}]
    return [copy.deepcopy(edges), copy.deepcopy(edges)]


def measurements():
    slews, loads = list(axes.SLEWS_NS), list(axes.loads_pf(1))
    grid = [[60e-12, 70e-12, 80e-12], [10e-12, 20e-12, 30e-12], [-40e-12, -30e-12, -20e-12]]
    return {"slews": slews, "loads": loads, "constraint_slews": list(latch.CONSTRAINT_SLEWS_NS),
            "leakage": [{"D": d, "GATE": g, "Q": q, "amperes": 5e-12} for d, g, q in latch.LEAKAGE_STATES],
            "arcs": {pin: [[point() for _ in loads] for _ in slews] for pin in ("D", "GATE")},
            "pins": {pin: [toggles() for _ in slews] for pin in ("D", "GATE")},
            "constraints": {name: copy.deepcopy(grid) for name in latch.CONSTRAINT_NAMES} |
            {"pulse_rise": [70e-12, 0.83e-9, 2.5e-9], "pulse_fall": [120e-12, 0.83e-9, 2.5e-9]}}


ENTRY = {"family": "latch", "drive": 1, "inputs": ["D", "GATE"], "outputs": ["Q"], "function": {"Q": "IQ"}}


def pins(found):
    return {pin["name"]: pin for pin in latch.liberty_data(found, ENTRY, VDD)["inputs"]}


def test_liberty_data_states_constraints_in_ns():
    found = pins(measurements())
    kinds = {kind: (rise, fall) for kind, rise, fall in found["D"]["constraints"]}
    assert kinds["setup_falling"][0][0][2] == pytest.approx(0.08)
    assert kinds["hold_falling"][1][2][0] == pytest.approx(-0.04)
    assert found["D"]["when"] == "!GATE"


@pytest.mark.parametrize("rise, fall", [(70e-12, 120e-12), (120e-12, 70e-12)])
def test_pulse_width_is_the_greater_write(rise, fall):
    found = measurements()
    found["constraints"]["pulse_rise"][0], found["constraints"]["pulse_fall"][0] = rise, fall
    assert pins(found)["GATE"]["min_pulse_width_high"][0] == pytest.approx(0.12)


@pytest.mark.parametrize("arc, standing", [(5e-15, 7e-15), (7e-15, 5e-15)])
def test_data_capacitance_is_the_greater_of_the_arc_and_a_stored_state(arc, standing):
    found = measurements()
    middle = len(found["slews"]) // 2
    found["arcs"]["D"][middle][len(found["loads"]) // 2].update(input1=-arc * VDD, input2=arc * VDD)
    found["pins"]["D"][middle] = toggles(standing * VDD)
    assert pins(found)["D"]["rise"] == pytest.approx(7e-3)


@pytest.mark.parametrize("first, second", [(4e-15, 6e-15), (6e-15, 4e-15)])
def test_pin_energy_keeps_the_greater_stored_level(first, second):
    runs = [toggles(), toggles()]
    for levels in runs:
        levels[0][0]["ground"], levels[1][0]["ground"] = first, second
    rise, _, _ = latch.pin_tables(runs, VDD, 0.0)
    assert rise[0] == pytest.approx(VDD * (10e-15 + 6e-15) / 2 * 1e12)


@pytest.mark.parametrize("change, message", [
    (lambda found: found["constraints"]["setup_rise"][1].pop(), "setup_rise \\[1\\] does not hold 3 entries"),
    (lambda found: found["constraints"]["hold_fall"][0].__setitem__(0, math.nan), "hold_fall is nan"),
    (lambda found: found["arcs"]["GATE"][2][3].pop("delay2"), "lack 'delay2'"),
    (lambda found: found["arcs"]["D"][0][0].__setitem__("slew1", "fast"), "slew1 of D to Q is 'fast'"),
    (lambda found: found["leakage"].pop(), "leakage states"),
    (lambda found: found.pop("pins"), "lack 'pins'"),
    (lambda found: found["loads"].__setitem__(6, 0.2), "load 0.2 lies outside the table range"),
    (lambda found: found["constraint_slews"].__setitem__(2, 1.6), "constraint slew 1.6 lies outside"),
])
def test_missing_or_garbled_measurement_is_refused(change, message):
    found = measurements()
    change(found)
    with pytest.raises(latch.LatchError, match=message):
        latch.liberty_data(found, ENTRY, VDD)


def test_latch_with_other_pins_is_refused():
    with pytest.raises(latch.LatchError, match="inputs D and GATE"):
        latch.liberty_data(measurements(), dict(ENTRY, inputs=["D", "GATE_N"]), VDD)


def test_constraint_slew_past_the_tables_stops_before_ngspice(monkeypatch, tmp_path):
    monkeypatch.setattr(latch, "CONSTRAINT_SLEWS_NS", (0.01, 0.5, 1.6))
    monkeypatch.setattr(latch, "Bench", lambda *arguments: pytest.fail("ngspice was started"))
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25.0}
    with pytest.raises(axes.AxisError, match="constraint slew 1.6 lies outside the table range"):
        latch.measure("rlg12t__dlxtp_1", ENTRY, corner, "nokit.spice", [], "nokit.lib", tmp_path)


def test_latch_cell_reads_back_with_its_groups():
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25.0}
    lines = liberty.header("rlg12t__tt_025C_1v80", corner, axes.SLEWS_NS, axes.UNIT_LOADS_PF,
                           constraint_slews=latch.CONSTRAINT_SLEWS_NS, criterion=latch.CRITERION)
    lines += liberty.latch_cell("rlg12t__dlxtp_1", 28.152, "rlg12t__dlxtp", latch.liberty_data(measurements(), ENTRY, VDD))
    text = "\n".join(lines + ["}", ""])
    assert "full-pulse criterion of the feedback length study" in text.split("*/")[0]
    cell = liberty.parse(text).one("cell", "rlg12t__dlxtp_1")
    assert cell.one("latch").attributes == {"enable": "GATE", "data_in": "D"}
    kinds = [group.attribute("timing_type") for group in cell.one("pin", "D").find("timing")]
    assert kinds == ["setup_falling", "hold_falling"]
    width = cell.one("pin", "GATE").one("timing").one("rise_constraint")
    assert liberty.vector(width, "width")[1] == [[0.12, 0.83, 2.5]]
    assert [group.attribute("timing_type") for group in cell.one("pin", "Q").find("timing")] == ["combinational", "rising_edge"]
    assert len(cell.find("leakage_power")) == 6


@pytest.mark.parametrize("values, message", [('"0.1, 0.2"', "do not fit"), ('"0.1, x, 0.3"', "not numbers")])
def test_garbled_width_table_is_refused(values, message):
    table = liberty.parse(f'library (x) {{ t ("w") {{ index_1 ("0.01, 0.5, 1.5"); values ({values}); }} }}').one("t")
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.vector(table, "width")


class Spice:
    """A stand-in for the ngspice instance that returns the vectors it is given."""

    def __init__(self, vectors):
        self.vectors = vectors
        self.commands = []

    def command(self, text):
        self.commands.append(text)

    def vector(self, name):
        if name not in self.vectors:
            raise SpiceError(f"ngspice has no vector {name}")
        return self.vectors[name]


def bench(vectors):
    made = latch.Bench.__new__(latch.Bench)
    made.vdd, made.spice, made.runs = VDD, Spice(vectors), 0
    return made


VECTORS = {"time": TIME, "q": TIME * 0, "vpwr#branch": TIME * 0, "vgnd#branch": TIME * 0,
           "vd#branch": TIME * 0, "vgate#branch": TIME * 0}


def test_transient_frees_its_run():
    found = bench(VECTORS).transient([0, 0, 1, 0], [0, VDD, 1, VDD], 0.0005, 2e-9)
    assert set(found) == {"time", "q", "supply", "ground", "d", "gate"}


def test_transient_without_a_vector_fails():
    vectors = {name: value for name, value in VECTORS.items() if name != "vgate#branch"}
    with pytest.raises(SpiceError, match="no vector vgate#branch"):
        bench(vectors).transient([0, 0, 1, 0], [0, VDD, 1, VDD], 0.0005, 2e-9)


def test_transient_that_stops_early_fails():
    with pytest.raises(latch.LatchError, match="stopped at 2e-09 s of 3e-09 s"):
        bench(VECTORS).transient([0, 0, 1, 0], [0, VDD, 1, VDD], 0.0005, 3e-9)


def test_edge_that_never_comes_fails():
    run = {"time": TIME, "q": TIME * 0, "supply": TIME * 0, "ground": TIME * 0, "d": TIME * 0,
           "d_level": edge(0.5e-9, 0, VDD), "step": 1e-12}
    with pytest.raises(latch.LatchError, match="Q does not rise through 0.9 V"):
        latch.edge_quantities(run, VDD, "d", "rise", 0.2e-9, 1.9e-9, "rise")
