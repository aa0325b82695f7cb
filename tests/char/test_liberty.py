"""Liberty writer and reader"""

import pytest

from char import characterise, deck, liberty

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.002, 0.02, 0.2]
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0}
AO21 = {"family": "nokit", "drive": 1, "inputs": ["A", "B", "C"], "outputs": ["Y"],
        "function": {"Y": "A&B | C"}, "built": True}
INV = {"family": "inverter", "drive": 1, "inputs": ["A"], "outputs": ["Y"], "function": {"Y": "!A"}, "built": True}


def point(delay=20e-12, slew=300e-12, rise_transition=None, input1=-18e-15):
    values = {"delay1": delay, "slew1": slew, "delay2": 40e-12, "slew2": rise_transition or 500e-12,
              "supply1": -2e-15, "ground1": 6e-15, "input1": input1,
              "supply2": -30e-15, "ground2": 2e-15, "input2": 16e-15, "end1": 1.799, "end2": 0.001}
    return values


def measured(entry, chosen=None):
    """Return synthetic measurements, with chosen {arc number: point options}."""
    chosen = chosen or {}
    arcs = []
    for number, arc in enumerate(deck.arcs(entry)):
        options = chosen.get(number, {})
        ends = {} if arc["sense"] == "positive_unate" else {"end1": 0.001, "end2": 1.799}
        grid = [[dict(point(**options), **ends) for _ in LOADS] for _ in SLEWS]
        arcs.append(grid)
    return {"slews": SLEWS, "loads": LOADS, "arcs": arcs, "leakage": [1e-12] * 2 ** len(entry["inputs"])}


def parsed(entry, found):
    lines = liberty.header("rlg12t__tt_025C_1v80", CORNER, SLEWS, LOADS)
    lines += characterise.cell_lines("rlg12t__nokit_1", entry, CORNER, found, 5.0)
    lines += ["}", ""]
    return liberty.parse("\n".join(lines)).one("cell", "rlg12t__nokit_1")


def c_arcs():
    return [number for number, arc in enumerate(deck.arcs(AO21)) if arc["input"] == "C"]


@pytest.mark.parametrize("order", [(20e-12, 35e-12, 25e-12), (35e-12, 20e-12, 25e-12)])
def test_slowest_side_state_sets_the_delay(order):
    numbers = c_arcs()
    assert len(numbers) == 3
    chosen = {number: {"delay": delay} for number, delay in zip(numbers, order)}
    cell = parsed(AO21, measured(AO21, chosen))
    timing = [group for group in cell.one("pin", "Y").find("timing") if group.attribute("related_pin") == "C"]
    _, _, values = liberty.table(timing[0].one("cell_rise"), "cell_rise")
    assert values[0][0] == pytest.approx(0.035)


@pytest.mark.parametrize("rise_transition, fall_transition", [(500e-12, 700e-12), (700e-12, 500e-12)])
def test_max_transition_is_the_greater_edge(rise_transition, fall_transition):
    found = measured(INV, {0: {"slew": fall_transition, "rise_transition": rise_transition}})
    cell = parsed(INV, found)
    assert float(cell.one("pin", "Y").attribute("max_transition")) == pytest.approx(0.700)


@pytest.mark.parametrize("input1", [-18e-15, -36e-15])
def test_capacitance_is_the_greater_edge(input1):
    cell = parsed(INV, measured(INV, {0: {"input1": input1}}))
    pin = cell.one("pin", "A")
    rise = float(pin.attribute("rise_capacitance"))
    fall = float(pin.attribute("fall_capacitance"))
    assert rise != fall
    assert float(pin.attribute("capacitance")) == pytest.approx(max(rise, fall))


def test_inverter_cell_reads_back():
    cell = parsed(INV, measured(INV))
    assert cell.attribute("area") == "5"
    pin = cell.one("pin", "Y")
    assert pin.attribute("function") == "(!A)"
    assert pin.one("timing").attribute("timing_sense") == "negative_unate"
    assert [group.names[0] for group in cell.find("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    assert [group.attribute("when") for group in cell.find("leakage_power")] == ["!A", "A"]


def test_cell_with_outputs_and_no_measurements_is_refused():
    with pytest.raises(characterise.RunError, match="no measurements"):
        characterise.cell_lines("rlg12t__inv_4", INV, CORNER, None, 9.384)


def test_tap_has_area_and_power_pins_only():
    lines = liberty.cell("rlg12t__tap_1", 1.8768, {"VPWR", "VGND"})
    text = "\n".join(liberty.header("x", CORNER, SLEWS, LOADS) + lines + ["}"])
    cell = liberty.parse(text).one("cell", "rlg12t__tap_1")
    assert cell.attributes == {"area": "1.8768"}
    assert [group.kind for group in cell.groups] == ["pg_pin", "pg_pin"]


@pytest.mark.parametrize("text", [
    "library (x) { cell (a) { area : 1; }",
    "library (x) { area : 1; } }",
    "cell (a) { }",
    'library (x) { values ("1, 2) }',
    "",
])
def test_garbled_liberty_is_refused(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_table_that_misfits_its_indices_is_refused():
    text = 'library (x) { t () { index_1 ("1, 2"); index_2 ("1"); values ("1", "2", "3"); } }'
    with pytest.raises(liberty.LibertyError, match="do not fit"):
        liberty.table(liberty.parse(text).one("t"), "t")


def test_table_row_of_words_is_refused():
    text = 'library (x) { t () { index_1 ("1"); index_2 ("1"); values ("fast"); } }'
    with pytest.raises(liberty.LibertyError, match="not numbers"):
        liberty.table(liberty.parse(text).one("t"), "t")
