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


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nvdd = \n', "not valid TOML"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', "without"),
    ('kind = "cells"\n', "no corner"),
])
def test_garbled_limits_are_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(library.LibraryError, match=message):
        library.read_corners(path)


def test_missing_limits_are_refused(tmp_path):
    with pytest.raises(library.LibraryError, match="cannot be read"):
        library.read_corners(tmp_path / "nokit.toml")


def test_catalogue_lists_the_drawn_cells():
    assert library.built_cells(library.read_catalogue()) == ["rlg12t__inv_4", "rlg12t__tap_1"]


@pytest.mark.parametrize("text, message", [
    ("cells: {}", "has no cells"),
    ("cells:\n  rlg12t__inv_4: inverter\n", "not a mapping"),
    ("cells:\n  rlg12t__inv_4:\n    family: inverter\n", "has no drive"),
    ("cells: [a, b", "not valid YAML"),
])
def test_garbled_catalogue_is_refused(tmp_path, text, message):
    path = tmp_path / "cells.yaml"
    path.write_text(text)
    with pytest.raises(library.LibraryError, match=message):
        library.read_catalogue(path)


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
