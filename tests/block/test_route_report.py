"""Reading the detailed-route report and log"""

import pathlib

import pytest

from block import route_report

TESTS = pathlib.Path(__file__).resolve().parent.parent
FIXTURES = {"route_clean.log", "route_clean.rpt", "route_one.log", "route_one.rpt", "route_repaired.log"}


def case(name):
    """A tool-written fixture, or a case that the project wrote."""
    return TESTS / ("fixtures" if name in FIXTURES else "cases") / name


def test_clean_route_passes():
    message = route_report.check(case("route_clean.rpt"), case("route_clean.log"))
    assert message.startswith("0 violations")


def test_count_after_the_last_iteration_is_taken():
    assert route_report.read_log(case("route_repaired.log").read_text()) == 0


def test_one_violation_fails_with_its_count():
    with pytest.raises(route_report.RouteError, match=r"^1 violation after detailed routing: Short on met2 at \(8\.440, 0\.950\)"):
        route_report.check(case("route_one.rpt"), case("route_one.log"))


@pytest.mark.parametrize("report, log, message", [
    ("route_garbled.rpt", "route_one.log", r"line 3 of the report is garbled"),
    ("route_cut.rpt", "route_one.log", r"the report ends inside a violation, after line 5"),
    ("route_clean.rpt", "route_one.log", r"the report lists 0 violations but the log counts 1"),
    ("route_one.rpt", "route_clean.log", r"the report lists 1 violation but the log counts 0"),
    ("route_absent.rpt", "route_clean.log", r"the detailed-route report .*route_absent\.rpt is missing"),
    ("route_clean.rpt", "route_absent.log", r"the detailed-route log .*route_absent\.log is missing"),
])
def test_bad_or_disagreeing_inputs_fail(report, log, message):
    with pytest.raises(route_report.RouteError, match=message):
        route_report.check(case(report), case(log))


@pytest.mark.parametrize("text, message", [
    ("", "no finished detailed route"),
    ("[INFO DRT-0194] Start detail routing.\n[INFO DRT-0195] Start 0th optimization iteration.\n", "no finished detailed route"),
    ("[INFO DRT-0194] Start detail routing.\n[INFO DRT-0198] Complete detail routing.\n", "no violation count"),
])
def test_cut_off_log_fails(text, message):
    with pytest.raises(route_report.RouteError, match=message):
        route_report.read_log(text)


def test_script_exit_codes(capsys):
    assert route_report.main([str(case("route_clean.rpt")), str(case("route_clean.log"))]) == 0
    assert route_report.main([str(case("route_one.rpt")), str(case("route_one.log"))]) == 1
    assert "1 violation after detailed routing" in capsys.readouterr().err
    assert route_report.main([]) == 2
