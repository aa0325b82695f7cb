"""Liberty tables from measurements"""

import pytest

from char import deck, tables

VDD = 1.8
SLEWS = [0.01, 0.1]
LOADS = [0.002, 0.01]
ARC = {"input": "A", "output": "Y", "side": {}, "sense": "negative_unate"}


def point(**changes):
    values = {"delay1": 20e-12, "slew1": 30e-12, "delay2": 40e-12, "slew2": 50e-12,
              "supply1": -2e-15, "ground1": 6e-15, "input1": -18e-15,
              "supply2": -30e-15, "ground2": 2e-15, "input2": 16e-15,
              "end1": 0.001, "end2": 1.799}
    values.update(changes)
    return values


def grid(slews=SLEWS, loads=LOADS, **changes):
    return [[point(**changes) for _ in loads] for _ in slews]


def test_worst_takes_the_greater_value_in_either_order():
    first = [[1.0, 5.0], [2.0, 0.5]]
    second = [[4.0, 2.0], [2.5, 0.25]]
    assert tables.worst([first, second]) == [[4.0, 5.0], [2.5, 0.5]]
    assert tables.worst([second, first]) == [[4.0, 5.0], [2.5, 0.5]]


def test_worst_refuses_unequal_shapes_and_nothing():
    with pytest.raises(tables.TableError):
        tables.worst([[[1.0, 2.0]], [[1.0]]])
    with pytest.raises(tables.TableError):
        tables.worst([])


def test_negative_unate_rising_input_gives_the_fall_tables():
    found, _ = tables.arc_tables(ARC, grid(), SLEWS, LOADS, VDD, 4, 0.0)
    assert found["cell_fall"][0][0] == pytest.approx(0.020)
    assert found["fall_transition"][0][0] == pytest.approx(0.030)
    assert found["cell_rise"][0][0] == pytest.approx(0.040)
    assert found["rise_transition"][0][0] == pytest.approx(0.050)


def test_positive_unate_rising_input_gives_the_rise_tables():
    arc = dict(ARC, sense="positive_unate")
    found, _ = tables.arc_tables(arc, grid(end1=1.799, end2=0.001), SLEWS, LOADS, VDD, 4, 0.0)
    assert found["cell_rise"][0][0] == pytest.approx(0.020)
    assert found["cell_fall"][0][0] == pytest.approx(0.040)


def test_energy_against_a_hand_calculation():
    # Output rises on the second edge: (30 fC + 2 fC) / 2 * 1.8 V = 28.8 fJ, less
    # 0.5 * 10 fF * 1.8 V^2 = 16.2 fJ, gives 12.6 fJ = 0.0126 pJ
    found, _ = tables.arc_tables(ARC, grid(), SLEWS, LOADS, VDD, 4, 0.0)
    assert found["rise_power"][0][1] == pytest.approx(0.0126)


def test_capacitance_is_charge_over_swing():
    slews, loads = [0.01, 0.02, 0.05], [0.001, 0.002, 0.005]
    points = grid(slews, loads)
    points[1][1] = point(input1=-27e-15, input2=9e-15)
    _, capacitance = tables.arc_tables(ARC, points, slews, loads, VDD, 4, 0.0)
    assert capacitance["rise"] == pytest.approx(0.015)
    assert capacitance["fall"] == pytest.approx(0.005)


def test_edge_just_short_of_its_rail_is_refused():
    limit = tables.SETTLED * VDD
    tables.arc_tables(ARC, grid(end1=0.999 * limit), SLEWS, LOADS, VDD, 4, 0.0)
    with pytest.raises(tables.TableError, match="not settled"):
        tables.arc_tables(ARC, grid(end1=1.001 * limit), SLEWS, LOADS, VDD, 4, 0.0)


def test_edge_of_just_too_few_steps_is_refused():
    step = max(deck.timing(slew, load, 4)[1] for slew in SLEWS for load in LOADS)
    enough = tables.STEPS_PER_EDGE * step * 1.001
    tables.arc_tables(ARC, grid(slew1=enough), SLEWS, LOADS, VDD, 4, 0.0)
    _, first_step = deck.timing(SLEWS[0], LOADS[0], 4)
    points = grid(slew1=enough)
    points[0][0]["slew1"] = tables.STEPS_PER_EDGE * first_step * 0.999
    with pytest.raises(tables.TableError, match="time steps"):
        tables.arc_tables(ARC, points, SLEWS, LOADS, VDD, 4, 0.0)


def test_non_unate_arc_is_refused():
    with pytest.raises(deck.DeckError):
        deck.output_edges("non_unate")
