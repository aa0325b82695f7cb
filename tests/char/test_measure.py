"""Reading ngspice's measurements"""

import pytest

from char import deck, measure

VALUES = " ".join(f"{name}=1.5E-11" for name in deck.QUANTITIES)


def log(*lines, done=True, mode="MODE hsa"):
    return "\n".join(["Circuit: inv", mode, "LEAKAGE 0 4.6E-13", "LEAKAGE 1 5.7E-12", *lines]
                     + (["DONE"] if done else []))


def full(replace=None):
    replace = replace or {}
    lines = []
    for i in range(2):
        for j in range(2):
            text = f"ARC 0 {i} {j} {VALUES}"
            for old, new in replace.get((i, j), []):
                text = text.replace(old, new)
            lines.append(text)
    return lines


def test_complete_log_is_read():
    found = measure.read(log(*full()), 1, 2, 2, 2)
    assert found["leakage"] == [4.6e-13, 5.7e-12]
    assert found["arcs"][0][1][1]["slew2"] == 1.5e-11


@pytest.mark.parametrize("point, old, new, message", [
    ((1, 0), "delay2=1.5E-11", "delay2=", "delay2 of arc 0 at slew 1, load 0 is missing"),
    ((0, 1), "slew1=1.5E-11", "slew1=1.5E-1x", "slew1 of arc 0 at slew 0, load 1 is '1.5E-1x'"),
    ((0, 0), "end1=1.5E-11", "end1=nan", "end1 of arc 0 at slew 0, load 0 is nan"),
    ((1, 1), " input2=1.5E-11", "", "input2 of arc 0 at slew 1, load 1 is missing"),
    ((1, 1), "end2=", "width=", "which is no measurement"),
])
def test_failed_or_garbled_measurement_is_named(point, old, new, message):
    lines = full({point: [(old, new)]})
    with pytest.raises(measure.MeasureError, match=message):
        measure.read(log(*lines, "Error: measure  delay2  trig(TRIG) : out of interval"), 1, 2, 2, 2)


def test_missing_point_is_refused():
    with pytest.raises(measure.MeasureError, match="no measurement at slew 1, load 1"):
        measure.read(log(*full()[:3]), 1, 2, 2, 2)


def test_missing_quantity_is_refused():
    lines = full({(1, 1): [(" input2=1.5E-11", "")]})
    with pytest.raises(measure.MeasureError, match="input2"):
        measure.read(log(*lines), 1, 2, 2, 2)


def test_unknown_quantity_is_refused():
    lines = full({(1, 1): [("end2=", "width=")]})
    with pytest.raises(measure.MeasureError, match="no measurement"):
        measure.read(log(*lines), 1, 2, 2, 2)


def test_run_that_stopped_early_is_refused():
    with pytest.raises(measure.MeasureError, match="stopped before"):
        measure.read(log(*full(), done=False), 1, 2, 2, 2)


def test_missing_leakage_is_refused():
    text = log(*full()).replace("LEAKAGE 1 5.7E-12\n", "")
    with pytest.raises(measure.MeasureError, match="leakage of state 1 is missing"):
        measure.read(text, 1, 2, 2, 2)


def test_point_outside_the_tables_is_refused():
    with pytest.raises(measure.MeasureError, match="outside the tables"):
        measure.read(log(*full(), f"ARC 0 2 0 {VALUES}"), 1, 2, 2, 2)


def test_empty_log_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.read("", 1, 2, 2, 2)


@pytest.mark.parametrize("mode, message", [
    ("MODE", "ngbehavior unset, not the kit's hsa"),
    ("MODE ps", "ngbehavior ps, not the kit's hsa"),
    ("MODE hsa\nMODE hsa", "printed its mode 2 times"),
    ("", "printed its mode 0 times"),
])
def test_run_without_the_kit_mode_is_refused(mode, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read(log(*full(), mode=mode), 1, 2, 2, 2)
