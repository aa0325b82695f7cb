# Order of the default goal

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
WITHOUT_BLOCK = ROOT / "tests/faults/make_all_without_block.patch"
BLOCK_STEP = "block/pnr.tcl"
SIGNOFF_STEP = "signoff run signoff/relatchgen.toml"


class OrderError(Exception):
    pass


def step_lines(dry_run):
    """Return the line numbers of the block's place and route and of the whole signoff run."""
    lines = dry_run.splitlines()
    block = [number for number, line in enumerate(lines) if BLOCK_STEP in line]
    signoff = [number for number, line in enumerate(lines) if line.strip() == SIGNOFF_STEP]
    if not signoff:
        raise OrderError("the dry run has no whole signoff run")
    if not block:
        raise OrderError("the dry run has no block step")
    if block[0] > signoff[0]:
        raise OrderError(f"signoff runs at line {signoff[0] + 1}, before the block at line {block[0] + 1}")
    return block[0], signoff[0]


def dry_run(folder):
    print(f"default goal: make -n in {folder}")
    result = subprocess.run(["make", "--no-print-directory", "-n"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    if result.returncode:
        raise OrderError(f"make -n failed: {result.stderr.strip()}")
    return result.stdout


def test_block_is_routed_before_signoff(source):
    block, signoff = step_lines(dry_run(source))
    assert block < signoff


def test_default_goal_without_the_block_fails(source):
    print(f"default goal: applying {WITHOUT_BLOCK.name}")
    applied = subprocess.run(["git", "apply", str(WITHOUT_BLOCK)], cwd=source, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    with pytest.raises(OrderError, match="no block step"):
        step_lines(dry_run(source))


def test_garbled_makefile_fails(source):
    makefile = source / "Makefile"
    makefile.write_text(makefile.read_text().replace("all: block\n", "all block\n"))
    with pytest.raises(OrderError, match="make -n failed"):
        dry_run(source)


@pytest.mark.parametrize("text, message", [
    ("", "no whole signoff run"),
    ("openroad -exit block/pnr.tcl\n", "no whole signoff run"),
    ("signoff run signoff/relatchgen.toml\n", "no block step"),
    ("signoff run signoff/relatchgen.toml\nopenroad -exit block/pnr.tcl\n", "before the block at line 2"),
])
def test_missing_or_misordered_steps_fail(text, message):
    with pytest.raises(OrderError, match=message):
        step_lines(text)


def test_signoff_with_only_is_not_the_whole_run():
    text = "openroad -exit block/pnr.tcl\nsignoff run signoff/relatchgen.toml --only drc\n"
    with pytest.raises(OrderError, match="no whole signoff run"):
        step_lines(text)
