"""Table axes and lookup"""

import math

import pytest

from char import axes


def test_load_axis_scales_with_drive():
    assert axes.loads_pf(4)[-1] == pytest.approx(4 * 0.1812843)
    assert axes.loads_pf(1) == pytest.approx(axes.UNIT_LOADS_PF)


@pytest.mark.parametrize("drive", [0, 2.5, None, True])
def test_bad_drive_is_refused(drive):
    with pytest.raises(axes.AxisError):
        axes.loads_pf(drive)


def test_slew_axis_up_to_the_limit_is_accepted():
    assert axes.check_axis(axes.SLEWS_NS, 0.01, 1.5, "slew")[-1] == 1.5


def test_slew_just_past_the_range_is_refused():
    with pytest.raises(axes.AxisError, match="slew 1.5001 lies outside"):
        axes.check_axis([0.01, 0.1, 1.5001], 0.01, 1.5, "slew")


def test_load_just_past_the_range_is_refused():
    top = axes.loads_pf(4)[-1]
    with pytest.raises(axes.AxisError, match="load"):
        axes.check_axis([0.002, top + 1e-6], 0, top, "load")


@pytest.mark.parametrize("values", [[0.1, 0.05], [0.1, 0.1], [0.1, math.nan], [0.1, "0.2"], [0.1]])
def test_garbled_axis_is_refused(values):
    with pytest.raises(axes.AxisError):
        axes.check_axis(values, 0, 1.5, "slew")


TABLE = [[1.0, 2.0], [3.0, 5.0]]


def test_lookup_on_and_between_points():
    assert axes.lookup(TABLE, [0.1, 0.2], [1.0, 2.0], 0.2, 2.0) == 5.0
    assert axes.lookup(TABLE, [0.1, 0.2], [1.0, 2.0], 0.15, 1.5) == pytest.approx(2.75)


@pytest.mark.parametrize("slew, load", [(0.2001, 1.5), (0.0999, 1.5), (0.15, 2.0001), (0.15, 0.9999)])
def test_lookup_just_past_the_table_is_refused(slew, load):
    with pytest.raises(axes.AxisError, match="outside the table range"):
        axes.lookup(TABLE, [0.1, 0.2], [1.0, 2.0], slew, load)


def test_lookup_of_a_table_that_misfits_its_axes_is_refused():
    with pytest.raises(axes.AxisError):
        axes.lookup([[1.0, 2.0]], [0.1, 0.2], [1.0, 2.0], 0.1, 1.0)
