"""Test structures of the placer, as judged by signoff run on signoff/structures.toml."""

import json
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "signoff" / "structures" / "report.json"


def structure_names():
    result = subprocess.run(
        ["tclsh", str(ROOT / "magic" / "list_cells.tcl"), str(ROOT / "tests" / "cases" / "structures.tcl")],
        capture_output=True, text=True, check=True)
    names = result.stdout.split()
    assert names, "the structures file lists no structure"
    return names


@pytest.fixture(scope="module")
def report():
    assert REPORT.exists(), f"{REPORT} is missing; run make structures"
    return json.loads(REPORT.read_text())


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_check_passes(report, check):
    print(f"structures: {check} is {report['checks'][check]['status']}")
    assert report["checks"][check]["status"] == "pass"


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_every_structure_judged(report, check):
    items = report["checks"][check]["items"]
    for name in structure_names():
        mine = [item for item in items if item["name"] == name or item["name"].startswith(name + "/")]
        print(f"structures: {check} of {name}: {[item['status'] for item in mine]}")
        assert mine, f"{check} judged nothing of {name}"
        assert all(item["status"] == "pass" for item in mine)
