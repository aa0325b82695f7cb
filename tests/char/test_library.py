"""Catalogue, corners and cell sizes"""

import pytest

from char import library


@pytest.mark.parametrize("corner, name", [
    ({"process": "tt", "vdd": 1.8, "temp": 25}, "tt_025C_1v80"),
    ({"process": "ss", "vdd": 1.6, "temp": 100}, "ss_100C_1v60"),
    ({"process": "ff", "vdd": 1.95, "temp": -40}, "ff_n40C_1v95"),
])
def test_liberty_names_follow_the_kit(corner, name):
    assert library.liberty_name(corner) == name


def test_locked_corners_are_read():
    corners = library.read_corners()
    assert corners["ss"] == {"process": "ss", "vdd": 1.6, "temp": 100.0}
    assert set(library.LIBERTY_CORNERS) <= set(corners)


@pytest.mark.parametrize("reader, name, text, message", [
    (library.read_corners, "limits.toml", '[[corner]]\nname = "tt"\nvdd = \n', "not valid TOML"),
    (library.read_corners, "limits.toml", '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', "without"),
    (library.read_corners, "limits.toml", 'kind = "cells"\n', "no corner"),
    (library.read_catalogue, "cells.yaml", "cells: {}", "has no cells"),
    (library.read_catalogue, "cells.yaml", "cells:\n  rlg12t__inv_4: inverter\n", "not a mapping"),
    (library.read_catalogue, "cells.yaml", "cells:\n  rlg12t__inv_4:\n    family: inverter\n", "has no drive"),
    (library.read_catalogue, "cells.yaml", "cells: [a, b", "not valid YAML"),
])
def test_garbled_limits_and_catalogue_are_refused(tmp_path, reader, name, text, message):
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(library.LibraryError, match=message):
        reader(path)


def test_missing_limits_are_refused(tmp_path):
    with pytest.raises(library.LibraryError, match="cannot be read"):
        library.read_corners(tmp_path / "nokit.toml")


def test_catalogue_lists_the_drawn_cells():
    assert library.built_cells(library.read_catalogue()) == ["rlg12t__inv_4", "rlg12t__dlxtp_1", "rlg12t__dlclkp_1",
                                                            "rlg12t__dlclkp_4", "rlg12t__tap_1"]


def test_characterised_cells_take_the_latch_and_leave_out_the_clock_gates():
    cells = library.characterised_cells(library.read_catalogue())
    assert cells == ["rlg12t__inv_4", "rlg12t__dlxtp_1", "rlg12t__tap_1"]


def test_characterised_cells_keep_catalogue_order():
    catalogue = {"b": {"family": "tap", "built": True}, "c": {"family": "clkgate", "built": True},
                 "a": {"family": "inverter", "built": True}, "d": {"family": "inverter", "built": False},
                 "e": {"family": "latch", "built": True}}
    assert library.characterised_cells(catalogue) == ["b", "a", "e"]


def test_lef_size_is_read(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO x\n  SIZE 2.300 BY 4.080 ;\nEND x\n")
    assert library.lef_size(path) == (2.3, 4.08)


def test_lef_without_a_size_is_refused(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO x\nEND x\n")
    with pytest.raises(library.LibraryError, match="0 SIZE lines"):
        library.lef_size(path)


def test_netlist_ports_are_read_and_a_missing_cell_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt rlg12t__inv_4 A VGND VNB VPB VPWR Y\n.ends\n")
    assert library.subckt_ports(path, "rlg12t__inv_4") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(library.LibraryError, match="0 .subckt lines"):
        library.subckt_ports(path, "rlg12t__nokit_1")
