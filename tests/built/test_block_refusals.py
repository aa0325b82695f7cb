"""Refusals of the place-and-route and GDS scripts on the built views"""

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def copy(folder, *paths):
    for path in paths:
        target = folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / path).is_dir():
            shutil.copytree(ROOT / path, target)
        else:
            shutil.copy(ROOT / path, target)


def run(folder, command, environment=None):
    print(f"block: {command[0]} in {folder}")
    result = subprocess.run(command, cwd=folder, env=environment or dict(os.environ), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synth")
    copy(folder, "block/synth.tcl", "block/gated_register.v",
         "build/lib/rlg12t__tt_025C_1v80.lib")
    environment = {name: value for name, value in os.environ.items() if name != "TMPDIR"}
    code, output = run(folder, ["yosys", "-q", "-c", "block/synth.tcl"], environment)
    assert code == 0, output
    return (folder / "build" / "block" / "gated_register.v").read_text()


@pytest.fixture
def placer(tmp_path, netlist):
    copy(tmp_path, "block/pnr.tcl", "block/flow.tcl", "block/gated_register.sdc", "tech", "build/lef", "build/lib")
    (tmp_path / "build" / "block").mkdir()
    (tmp_path / "build" / "block" / "gated_register.v").write_text(netlist)
    return tmp_path


def place(folder, environment=None):
    return run(folder, ["openroad", "-no_init", "-no_splash", "-exit", "block/pnr.tcl"], environment)


@pytest.mark.parametrize("removed, message", [
    ("build/lef/rlg12t__inv_4.lef", "the netlist does not link"),
    ("build/lib/rlg12t__tt_025C_1v80.lib", "the Liberty build/lib/rlg12t__tt_025C_1v80.lib is missing"),
    ("build/block/gated_register.v", "the netlist build/block/gated_register.v is missing"),
    ("block/gated_register.sdc", "the SDC block/gated_register.sdc is missing"),
    ("tech/unit12t.lef", "the site LEF tech/unit12t.lef is missing"),
])
def test_place_and_route_stops_on_a_missing_view(placer, removed, message):
    (placer / removed).unlink()
    code, output = place(placer)
    assert code != 0
    assert message in output


def test_place_and_route_stops_without_the_kit(placer):
    code, output = place(placer, dict(os.environ, PDK_ROOT=str(placer / "no_kit")))
    assert code != 0
    assert "the technology LEF" in output and "is missing" in output


def test_place_and_route_stops_on_an_unknown_cell(placer):
    path = placer / "build" / "block" / "gated_register.v"
    path.write_text(path.read_text().replace("rlg12t__inv_4 ", "rlg12t__inv_9 ", 1))
    code, output = place(placer)
    assert code != 0
    assert "the netlist does not link" in output and "rlg12t__inv_9" in output


@pytest.fixture
def layout(tmp_path):
    copy(tmp_path, "block/gds.tcl", "block/flow.tcl", "tiles", "build/mag")
    for mag in (tmp_path / "build" / "mag").glob("*.mag"):
        text = mag.read_text().replace(str(ROOT / "tiles"), str(tmp_path / "tiles"))
        mag.write_text(text)
    (tmp_path / "build" / "block").mkdir()
    shutil.copy(CASES / "two_cells.def", tmp_path / "build" / "block" / "6_final.def")
    return tmp_path


def write_gds(folder):
    return run(folder, ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "block/gds.tcl"])


def test_gds_is_written_from_the_cell_layouts(layout):
    code, output = write_gds(layout)
    assert code == 0, output[-2000:]
    assert "Cell rlg12t__inv_4 read from path build/mag" in output
    assert (layout / "build" / "block" / "6_final.gds").stat().st_size > 0


def test_gds_stops_on_a_missing_cell_layout(layout):
    (layout / "build" / "mag" / "rlg12t__inv_4.mag").unlink()
    code, output = write_gds(layout)
    assert code != 0
    assert "places rlg12t__inv_4, which has no layout build/mag/rlg12t__inv_4.mag" in output


def test_gds_stops_on_a_missing_tile(layout):
    (layout / "tiles" / "rlg12t_nfinger.mag").unlink()
    code, output = write_gds(layout)
    assert code != 0
    assert "Magic could not read the layout of rlg12t_nfinger" in output


def test_gds_stops_on_a_garbled_cell_layout(layout):
    (layout / "build" / "mag" / "rlg12t__tap_1.mag").write_text("magic\ngarbled\n")
    code, output = write_gds(layout)
    assert code != 0
    assert "rlg12t__tap_1" in output
