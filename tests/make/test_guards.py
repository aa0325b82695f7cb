# Build refusals without the kit or a tile

import os
import subprocess

import pytest

TARGET = "build/mag/rlg12t__inv_4.mag"


def make(folder, env=None, *arguments):
    print(f"guards: make {TARGET} {' '.join(arguments)}")
    result = subprocess.run(["make", "--no-print-directory", *arguments, TARGET], cwd=folder,
                            env=env if env is not None else os.environ.copy(),
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    log = folder / "build/work/rlg12t__inv_4/magic.log"
    if log.exists():
        output += log.read_text()
    return result.returncode, output


def test_builds_from_the_copy(source):
    code, output = make(source)
    assert code == 0, output
    assert (source / "build/lef/rlg12t__inv_4.lef").exists()


def test_pdk_root_unset(source):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, output = make(source, env)
    assert code != 0
    assert "relatchgen: PDK_ROOT is not set" in output
    assert not (source / "build/lef/rlg12t__inv_4.lef").exists()


def test_pdk_root_empty(source, tmp_path):
    empty = tmp_path / "nokit"
    empty.mkdir()
    env = dict(os.environ, PDK_ROOT=str(empty))
    code, output = make(source, env)
    assert code != 0
    assert "PDK_ROOT does not hold sky130A" in output


def test_technology_not_loaded(source, tmp_path):
    rcfile = tmp_path / "empty.magicrc"
    rcfile.write_text("")
    code, output = make(source, None, f"MAGICRC={rcfile}")
    assert code != 0
    assert "not sky130A; check PDK_ROOT and the rcfile" in output


def test_tile_missing(source):
    (source / "tiles/rlg12t_pfinger.mag").unlink()
    code, output = make(source)
    assert code != 0
    assert "relatchgen: tile rlg12t_pfinger cannot be read from tiles/rlg12t_pfinger.mag" in output


def test_tile_cut_off(source):
    tile = source / "tiles/rlg12t_ncontact.mag"
    lines = tile.read_text().splitlines()
    tile.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    code, output = make(source)
    assert code != 0
    assert "tile rlg12t_ncontact in tiles/rlg12t_ncontact.mag is not a complete sky130A layout" in output
