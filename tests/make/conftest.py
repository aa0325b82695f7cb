# Scratch copies of the sources for the build tests

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture
def source(tmp_path):
    """A copy of the sources that the Makefile reads when it starts, so that a test may break it."""
    copy = tmp_path / "relatchgen"
    copy.mkdir()
    for name in ("Makefile", "cells.yaml"):
        shutil.copy(ROOT / name, copy / name)
    for name in ("magic", "tiles", "tech", "char", "signoff"):
        shutil.copytree(ROOT / name, copy / name)
    (copy / "tests/cases").mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/structures.tcl", copy / "tests/cases/structures.tcl")
    return copy
