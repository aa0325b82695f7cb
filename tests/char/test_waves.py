"""Waveform measurements and the bisection"""

import numpy
import pytest

from char import waves

TIME = numpy.linspace(0, 10e-9, 1001)


def trapezoid(rise_at, fall_at, ramp=0.2e-9, vdd=1.8, top=1.0):
    """A pulse whose 50% points are at rise_at and fall_at."""
    up = numpy.clip((TIME - rise_at) / ramp + 0.5, 0, 1)
    down = numpy.clip((fall_at - TIME) / ramp + 0.5, 0, 1)
    return vdd * top * numpy.minimum(up, down)


def test_crossings_interpolate_both_directions():
    wave = trapezoid(2e-9, 6e-9)
    assert waves.crossings(TIME, wave, 0.9, "rise") == pytest.approx([2e-9], abs=1e-13)
    assert waves.crossings(TIME, wave, 0.9, "fall") == pytest.approx([6e-9], abs=1e-13)


@pytest.mark.parametrize("time, values, message", [
    ([0, 1], [0, 1, 2], "equal time and value vectors"),
    ([0], [0], "equal time and value vectors"),
    ([0, 1, 1], [0, 1, 2], "does not rise"),
    ([0, 1, 2], [0, float("nan"), 2], "not a finite number"),
])
def test_garbled_waveforms_fail(time, values, message):
    with pytest.raises(waves.WaveError, match=message):
        waves.crossings(time, values, 0.5, "rise")


def test_unknown_direction_fails():
    with pytest.raises(waves.WaveError, match="neither rise nor fall"):
        waves.crossings(TIME, trapezoid(2e-9, 6e-9), 0.9, "up")


def test_value_outside_the_waveform_fails():
    with pytest.raises(waves.WaveError, match="outside the waveform"):
        waves.value_at(TIME, trapezoid(2e-9, 6e-9), 11e-9)


def test_pulse_width_and_peak():
    peak, width = waves.pulse(TIME, trapezoid(2e-9, 7e-9), 1.8, 1e-9, 9e-9)
    assert peak == pytest.approx(1.0)
    assert width == pytest.approx(5e-9, abs=1e-12)


def test_runt_under_half_swing_has_no_width():
    peak, width = waves.pulse(TIME, trapezoid(2e-9, 7e-9, top=0.45), 1.8, 1e-9, 9e-9)
    assert peak == pytest.approx(0.45)
    assert width == 0.0


def test_pulse_still_high_at_the_window_end_is_cut_there():
    peak, width = waves.pulse(TIME, trapezoid(2e-9, 9.5e-9), 1.8, 1e-9, 8e-9)
    assert width == pytest.approx(6e-9, abs=1e-12)


def test_pulse_window_outside_fails():
    with pytest.raises(waves.WaveError, match="does not lie inside"):
        waves.pulse(TIME, trapezoid(2e-9, 7e-9), 1.8, 1e-9, 12e-9)


@pytest.mark.parametrize("failing, passing", [(0.0, 1.0), (1.0, 0.0)])
def test_bisection_from_either_side(failing, passing):
    boundary = 0.3 if passing > failing else 0.7
    passes = (lambda x: x >= boundary) if passing > failing else (lambda x: x <= boundary)
    low, high = waves.bisect(passes, failing, passing, 20)
    assert abs(high - boundary) < 1e-6 and not passes(low) and passes(high)


def test_bisection_stops_after_its_steps():
    calls = []
    waves.bisect(lambda x: calls.append(x) or x > 0.5, 0.0, 1.0, 5)
    assert len(calls) == 2 + 5


@pytest.mark.parametrize("passes, message", [
    (lambda x: True, "passes as well"),
    (lambda x: False, "fails as well"),
])
def test_bracket_without_a_boundary_fails(passes, message):
    with pytest.raises(waves.WaveError, match=message):
        waves.bisect(passes, 0.0, 1.0, 5)


def test_bisection_needs_a_step():
    with pytest.raises(waves.WaveError, match="one step or more"):
        waves.bisect(lambda x: x > 0.5, 0.0, 1.0, 0)


def test_last_crossing_takes_the_latest_after_a_moment():
    wave = numpy.maximum(trapezoid(2e-9, 4e-9), trapezoid(6e-9, 8e-9))
    assert waves.last_crossing(TIME, wave, 0.9, "rise", 1e-9) == pytest.approx(6e-9, abs=1e-13)
    assert waves.last_crossing(TIME, wave, 0.9, "fall", 1e-9) == pytest.approx(8e-9, abs=1e-13)


def test_last_crossing_that_never_comes_fails():
    with pytest.raises(waves.WaveError, match="does not rise through 0.9 V after 7e-09 s"):
        waves.last_crossing(TIME, trapezoid(2e-9, 6e-9), 0.9, "rise", 7e-9)


def test_excursion_is_the_greatest_distance_from_a_level():
    wave = trapezoid(2e-9, 4e-9, top=0.3)
    assert waves.excursion(TIME, wave, 0.0, 1e-9, 9e-9) == pytest.approx(0.54)
    assert waves.excursion(TIME, 1.8 - wave, 1.8, 1e-9, 9e-9) == pytest.approx(0.54)
    assert waves.excursion(TIME, wave, 0.0, 5e-9, 9e-9) == pytest.approx(0.0)


def test_excursion_outside_the_waveform_fails():
    with pytest.raises(waves.WaveError, match="does not lie inside"):
        waves.excursion(TIME, trapezoid(2e-9, 4e-9), 0.0, 1e-9, 11e-9)


def test_integral_of_a_constant_between_samples():
    assert waves.integral(TIME, numpy.full(len(TIME), 2e-3), 0.105e-9, 0.705e-9) == pytest.approx(1.2e-12, rel=1e-9, abs=0)


def test_integral_of_a_ramp():
    assert waves.integral(TIME, TIME, 0.0, 4e-9) == pytest.approx(8e-18, rel=1e-9, abs=0)


def test_integral_of_a_garbled_current_fails():
    current = numpy.full(len(TIME), 1e-3)
    current[10] = float("nan")
    with pytest.raises(waves.WaveError, match="not a finite number"):
        waves.integral(TIME, current, 0.0, 1e-9)
