"""Waveform measurements, searches and fits of the feedback length study"""

import math

import numpy
import pytest

from study.feedback_length import jobs, measure, report

def test_last_pass_takes_the_greatest_boundary():
    offsets = [0, 1, 2, 3, 4, 5]
    assert measure.last_pass(offsets, [False, True, False, False, True, True]) == (3, 4)
    assert measure.last_pass(offsets, [False, False, False, True, False, True]) == (4, 5)


@pytest.mark.parametrize("results, message", [
    ([False, True, False], "still fails"),
    ([True, False, True], "already passes"),
])
def test_scan_that_does_not_end_passing_fails(results, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.last_pass([0, 1, 2], results)


def test_scan_with_falling_offsets_fails():
    with pytest.raises(measure.MeasureError, match="do not rise"):
        measure.boundaries([0, 2, 1], [False, True, True])


def test_regeneration_recovers_tau():
    distances = [1e-14, 1e-13, 1e-12]
    delays = [1e-9 - 150e-12 * math.log(distance) for distance in distances]
    tau, intercept, residual = measure.regeneration(distances, delays)
    assert tau == pytest.approx(150e-12, rel=1e-9, abs=0)
    assert residual < 1e-18


@pytest.mark.parametrize("distances, delays, message", [
    ([1e-14, 1e-12], [1e-9, 0.5e-9], "three distances"),
    ([1e-14, 0.0, 1e-12], [1e-9, 0.8e-9, 0.5e-9], "positive"),
    ([1e-14, 2e-14, 5e-14], [1e-9, 0.9e-9, 0.8e-9], "less than a decade"),
    ([1e-14, 1e-13, 1e-12], [0.5e-9, 0.8e-9, 1e-9], "does not grow"),
    ([1e-14, 1e-13, 1e-12], [1e-9, float("nan"), 0.5e-9], "not a finite number"),
])
def test_bad_fits_fail(distances, delays, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.regeneration(distances, delays)


def test_statistics():
    mean, sigma = jobs.statistics([1.0, 2.0, 3.0])
    assert (mean, sigma) == (2.0, 1.0)
    with pytest.raises(measure.MeasureError):
        jobs.statistics([1.0])
    with pytest.raises(measure.MeasureError):
        jobs.statistics([1.0, float("nan")])


def sample(setup_rise, setup_fall, hold_fall, hold_rise):
    return {"setup_rise": setup_rise, "setup_fall": setup_fall, "hold_fall": hold_fall, "hold_rise": hold_rise}


@pytest.mark.parametrize("first, second", [((10, 30), (20, 40)), ((30, 10), (40, 20))])
def test_window_takes_the_greater_edge_in_either_order(first, second):
    found = report.window([sample(first[0], first[1], 5, 1), sample(second[0], second[1], 5, 1)])
    assert found["setup_mean"] == 35
    assert found["hold_mean"] == 5


@pytest.mark.parametrize("windows, expected", [
    ({0.25: {"window": 1.0}, 0.35: {"window": 2.0}}, 0.25),
    ({0.25: {"window": 2.0}, 0.35: {"window": 1.0}}, 0.35),
])
def test_narrowest_window_in_either_order(windows, expected):
    assert report.narrowest(windows) == expected


def test_no_window_fails():
    with pytest.raises(measure.MeasureError):
        report.narrowest({})


def test_edge_of_a_ramp():
    from study.feedback_length import arcs_liberty
    time = numpy.linspace(0, 1e-9, 1001)
    wave = numpy.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * 1.8
    middle, slew = arcs_liberty.edge(time, wave, 1.8, 0.0, "rise")
    assert middle == pytest.approx(0.45e-9, abs=1e-13)
    assert slew == pytest.approx(0.3e-9, abs=1e-13)


def test_edge_without_a_crossing_fails():
    from study.feedback_length import arcs_liberty
    time = numpy.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError, match="no fall"):
        arcs_liberty.edge(time, numpy.full(101, 1.8), 1.8, 0.0, "fall")


def test_charge_of_a_constant_current():
    from study.feedback_length import arcs_liberty
    time = numpy.linspace(0, 1e-9, 1001)
    assert arcs_liberty.charge(time, numpy.full(1001, -2e-3), 0.2e-9, 0.7e-9) == pytest.approx(1e-12, rel=1e-6, abs=0)


KIT_CELL = """library ("kit") {
  cell ("sky130_fd_sc_hd__dlxtp_1") {
    pin ("GATE") {
      timing () {
        related_pin : "GATE";
        timing_type : "%s";
        rise_constraint ("pulse") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.398, 4.17, 8.33");
        }
      }
    }
  }
}
"""


def kit(tmp_path, text):
    path = tmp_path / report.KIT_LIBERTY
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def test_kit_write_pulse_is_the_first_entry(tmp_path):
    assert report.kit_write_pulse(kit(tmp_path, KIT_CELL % "min_pulse_width")) == pytest.approx(0.398e-9)


@pytest.mark.parametrize("text", [KIT_CELL % "setup_falling", KIT_CELL[:200], ""])
def test_kit_write_pulse_without_the_arc_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError, match="no least GATE pulse"):
        report.kit_write_pulse(kit(tmp_path, text))


def test_kit_write_pulse_without_the_kit_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no least GATE pulse"):
        report.kit_write_pulse(tmp_path)
