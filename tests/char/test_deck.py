"""ngspice decks for combinational cells"""

import pytest

from char import axes, deck

INV = {"family": "inverter", "drive": 4, "inputs": ["A"], "outputs": ["Y"], "function": {"Y": "!A"}}
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0}
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def write(slews=axes.SLEWS_NS, loads=None, ports=PORTS):
    return deck.text("rlg12t__inv_4", INV, CORNER, "cell.spice", ports, "models.lib", slews,
                     loads or axes.loads_pf(4))


def test_deck_loads_the_models_once_and_frees_each_result():
    text = write()
    assert text.count(".lib models.lib tt") == 1
    assert "set num_threads=1" in text
    assert text.count("tran $&step") == 1
    assert text.count("destroy all") == 3
    assert "xdut a vgnd vgnd vpwr vpwr y rlg12t__inv_4" in text


def test_deck_prints_its_mode_before_any_analysis():
    text = write()
    assert text.index('echo "MODE $ngbehavior"') < min(text.index("\nop\n"), text.index("tran "))


def test_deck_measures_every_quantity():
    text = write()
    for name in deck.QUANTITIES:
        assert f"meas tran {name} " in text
        assert f"{name}=$&{name}" in text


def test_slew_past_the_table_is_refused():
    with pytest.raises(axes.AxisError, match="slew 1.6"):
        write(slews=[0.01, 0.1, 1.6])


def test_load_past_the_table_is_refused():
    loads = list(axes.loads_pf(4))
    loads[-1] += 0.001
    with pytest.raises(axes.AxisError, match="load"):
        write(loads=loads)


def test_netlist_with_other_ports_is_refused():
    with pytest.raises(deck.DeckError, match="differ"):
        write(ports=["A", "VGND", "VPWR", "Y"])


def test_window_holds_the_slowest_edge_and_step_resolves_the_fastest():
    window, step = deck.timing(0.01, 0.0005, 1)
    assert window > 0.01e-9 / 0.6
    assert 0.2e-12 <= step <= 20e-12
    big_window, big_step = deck.timing(1.5, 0.725, 4)
    assert big_window > 5 * deck.SLOW_OHMS * 0.725e-12 / 4
    assert big_step == 20e-12
