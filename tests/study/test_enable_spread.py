"""Spread, variance shares and netlists of the enable latch spread study"""

import json
import math
import random

import pytest

from char.waves import WaveError
from study.clock_gate.netlists import NetlistError
from study.enable_spread import benches, jobs, measure, netlists, report


# Mean and sigma of the seeds
def test_spread_of_a_sample_computed_by_hand():
    # Mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5 over 3
    mean, sigma = measure.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5, rel=1e-12, abs=0)
    assert sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12, abs=0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, None], [1.0, float("nan")], [1.0, True]])
def test_spread_refuses_too_few_or_failed_seeds(values):
    with pytest.raises(WaveError):
        measure.spread(values)


def test_seed_values_in_seed_order():
    assert measure.seed_values({2: 20.0, 1: 10.0, 3: 30.0}, 3) == [10.0, 20.0, 30.0]


def test_a_failed_seed_fails_the_sample():
    with pytest.raises(WaveError, match="seeds \\[2\\] failed"):
        measure.seed_values({1: 10.0, 2: None, 3: 30.0}, 3)


def test_a_missing_seed_fails_the_sample():
    with pytest.raises(WaveError, match="seeds \\[3\\] have no result"):
        measure.seed_values({1: 10.0, 2: 20.0}, 3)


# Sensitivities and shares
def test_sensitivity_of_a_line():
    # A constraint of 100 ps + 0.5 ps/mV times the offset, shifted by 20 mV each way
    assert measure.sensitivity(110e-12, 90e-12, 0.020) == pytest.approx(0.5e-9, rel=1e-9, abs=0)
    assert measure.sensitivity(90e-12, 110e-12, 0.020) == pytest.approx(-0.5e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("shift", [0.0, -0.01, float("nan")])
def test_sensitivity_refuses_a_shift_that_is_not_positive(shift):
    with pytest.raises(WaveError):
        measure.sensitivity(1.0, 0.0, shift)


def test_shares_of_a_made_up_sample():
    # Variances 4, 9 and 0 of 13 in all
    shared, rss = measure.shares({"a": (2.0, 1.0), "b": (-1.0, 3.0), "c": (0.0, 1.0)})
    assert rss == pytest.approx(math.sqrt(13), rel=1e-12, abs=0)
    assert {name: share for name, (_, share) in shared.items()} == pytest.approx(
        {"a": 4 / 13, "b": 9 / 13, "c": 0.0}, rel=1e-12, abs=0)


def test_shares_match_a_sampled_linear_sum():
    # Draw a linear sum of three offsets and check the shares against the sampled variance of each term
    draw = random.Random(5)
    terms = {"a": (3.0, 0.01), "b": (1.0, 0.04), "c": (-2.0, 0.02)}
    parts = {name: [slope * draw.gauss(0, sigma) for _ in range(20000)] for name, (slope, sigma) in terms.items()}
    totals = [sum(values) for values in zip(*parts.values())]
    shared, rss = measure.shares(terms)
    _, sigma = measure.spread(totals)
    assert rss == pytest.approx(sigma, rel=0.03)
    for name, values in parts.items():
        assert shared[name][1] == pytest.approx(measure.spread(values)[1] ** 2 / sigma ** 2, abs=0.02)


@pytest.mark.parametrize("terms", [{}, {"a": (1.0, 0.0)}, {"a": (0.0, 0.01)}, {"a": (None, 0.01)}])
def test_shares_refuse_a_bad_term(terms):
    with pytest.raises(WaveError):
        measure.shares(terms)


def test_group_sums_shares_by_stage():
    shared = {"MNG0": (1.0, 0.1), "MPG0": (2.0, 0.2), "MNT0": (7.0, 0.7)}
    grouped = measure.group(shared, netlists.stage_of)
    assert grouped["GATE inverter"] == pytest.approx((3.0, 0.3), rel=1e-12, abs=0)
    assert grouped["transmission gate"] == pytest.approx((7.0, 0.7), rel=1e-12, abs=0)


def test_agreement_just_past_the_limit():
    assert measure.agreement(1.1999, 1.0)[1]
    assert not measure.agreement(1.2001, 1.0)[1]
    assert measure.agreement(0.8001, 1.0)[1]
    assert not measure.agreement(0.7999, 1.0)[1]


def test_agreement_refuses_a_zero_sigma():
    with pytest.raises(WaveError):
        measure.agreement(1.0, 0.0)


@pytest.mark.parametrize("items", [[{"v": 1.0}, {"v": 3.0}, {"v": 2.0}], [{"v": 3.0}, {"v": 1.0}, {"v": 2.0}]])
def test_greatest_in_either_order(items):
    assert measure.greatest(items, "v") == {"v": 3.0}


def test_greatest_refuses_an_empty_list():
    with pytest.raises(WaveError):
        measure.greatest([], "v")


# Netlists
CDL = """.SUBCKT rlg12t__dlclkp_1 CLK GATE GCLK VGND VNB VPB VPWR
XMNG0 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPG0 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
.ENDS rlg12t__dlclkp_1
"""


def test_devices_of_a_subcircuit():
    assert netlists.devices(CDL) == [("MNG0", netlists.NMOS, 0.65, 0.15), ("MPG0", netlists.PMOS, 1.30, 0.15)]


@pytest.mark.parametrize("text", [CDL.replace("w=0.65", "w=wide"), CDL.replace("w=0.65 l=0.15", "l=0.15"),
                                  CDL.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"), ".SUBCKT a b\n.ENDS a\n"])
def test_devices_refuse_a_garbled_or_unknown_device(text):
    with pytest.raises(NetlistError):
        netlists.devices(text)


@pytest.mark.parametrize("device, stage", [("MNC3", "CKN"), ("MPCP0", "CKP"), ("MNK1", "clocked feedback"),
                                           ("MPB2", "NAND2, enable input"), ("MPO7", "output inverter")])
def test_stage_of_each_device(device, stage):
    assert netlists.stage_of(device) == stage


@pytest.mark.parametrize("device", ["MNX0", "MNK2", "MNC"])
def test_stage_of_refuses_an_unknown_device(device):
    with pytest.raises(NetlistError):
        netlists.stage_of(device)


def test_mismatch_sigma_by_hand():
    # 3.356 mV um over the root of 0.0975 um2, times the three geometry factors of the NMOS
    nmos = 3.356e-3 / math.sqrt(0.0975) * (0.064 / 0.15 + 0.992) * (0.245 / 0.65 + 0.965) * (0.056 / 0.0975 + 0.999)
    assert netlists.mismatch_sigma(netlists.NMOS, 0.65, 0.15) == pytest.approx(nmos, rel=1e-12, abs=0)
    assert netlists.mismatch_sigma(netlists.PMOS, 1.30, 0.15) == pytest.approx(5.5e-3 / math.sqrt(0.195), rel=1e-12, abs=0)
    assert netlists.mismatch_sigma(netlists.NMOS, 0.65, 0.30) < netlists.mismatch_sigma(netlists.NMOS, 0.65, 0.15)


@pytest.mark.parametrize("model, width", [("nokit_nfet", 0.65), (netlists.NMOS, 0.0)])
def test_mismatch_sigma_refuses_an_unknown_model_or_no_area(model, width):
    with pytest.raises(NetlistError):
        netlists.mismatch_sigma(model, width, 0.15)


def test_variant_writer_sets_the_fingers(tmp_path):
    netlists.write_variant(tmp_path, {"input": 2, "phase_n": "2x"})
    found = [device[0] for device in netlists.gate_devices(tmp_path, 4)]
    assert len([name for name in found if netlists.stage_of(name) == "GATE inverter"]) == 4
    assert len([name for name in found if netlists.stage_of(name) == "CKN"]) == 12
    assert len([name for name in found if netlists.stage_of(name) == "transmission gate"]) == 2


@pytest.mark.parametrize("fingers", [{"nokit": 2}, {"input": 0}, {"input": "two"}])
def test_variant_writer_refuses_a_wrong_stage_or_count(tmp_path, fingers):
    with pytest.raises(NetlistError):
        netlists.write_variant(tmp_path, fingers)


# Bench
class Lines:
    def __init__(self, lines):
        self.lines = lines

    def command(self, text):
        pass


@pytest.mark.parametrize("line, value", [("@m.xdut.xmng0.msky130_fd_pr__nfet_01v8[delvto] = 4.5e-02", 0.045),
                                         ("stdout @m.xdut.xmng0.msky130_fd_pr__nfet_01v8[delvto] = -1e-3", -0.001)])
def test_threshold_read_from_ngspice(line, value):
    bench = object.__new__(benches.SpreadGate)
    bench.spice = Lines([line])
    assert bench.threshold("MNG0", netlists.NMOS) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("lines", [[], ["Error: no such vector"], ["@m.xdut.xmng0.msky130_fd_pr__nfet_01v8[delvto] = x"],
                                   ["@m.xdut.xmpg0.msky130_fd_pr__nfet_01v8[delvto] = 0.01"]])
def test_threshold_refuses_a_missing_or_garbled_answer(lines):
    bench = object.__new__(benches.SpreadGate)
    bench.spice = Lines(lines)
    with pytest.raises(WaveError):
        bench.threshold("MNG0", netlists.NMOS)


# Report
def test_report_fails_on_a_failed_seed(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs.STORE, "root", tmp_path)
    for seed, value in ((1, 1e-10), (2, None)):
        jobs.save(jobs.seed_name("initial", 1, "tt", seed), {"conditions": {"0": {"setup_rise": value}}})
    with pytest.raises(WaveError, match="failed"):
        report.sample("initial", 1, "tt", 0, "setup_rise", 2)


def test_report_fails_on_a_seed_without_the_case(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs.STORE, "root", tmp_path)
    for seed in (1, 2):
        jobs.save(jobs.seed_name("initial", 1, "tt", seed), {"conditions": {"0": {"setup_rise": 1e-10}}})
    with pytest.raises(WaveError):
        report.sample("initial", 1, "tt", 0, "hold_fall", 2)
    with pytest.raises(WaveError):
        report.sample("initial", 1, "tt", 1, "setup_rise", 2)


def test_report_reads_the_seeds_in_order(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs.STORE, "root", tmp_path)
    for seed, value in ((2, 2e-10), (1, 1e-10)):
        jobs.save(jobs.seed_name("initial", 1, "tt", seed), {"conditions": {"0": {"setup_rise": value}}})
    assert report.sample("initial", 1, "tt", 0, "setup_rise", 2) == [1e-10, 2e-10]


def test_a_missing_job_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs.STORE, "root", tmp_path)
    with pytest.raises(WaveError, match="missing"):
        jobs.load(jobs.nominal_name("initial", 1, "tt"))
    (tmp_path / "broken").mkdir()
    (tmp_path / "broken" / "result.json").write_text("{")
    with pytest.raises(json.JSONDecodeError):
        jobs.load("broken")


def test_linear_prediction_of_a_made_up_sample(tmp_path, monkeypatch):
    # Two devices at 1 and -2 ps/mV; seeds 1 and 3 follow the line, seed 2 is 3 ps off it
    monkeypatch.setattr(jobs.STORE, "root", tmp_path)
    found = {"MNG0": {"conditions": {"0": {"setup_rise": {"slope": 1e-9}}}},
             "MPG0": {"conditions": {"0": {"setup_rise": {"slope": -2e-9}}}}}
    jobs.save(jobs.nominal_name("initial", 1, "tt"), {"conditions": [{"cases": {"setup_rise": {"value": 100e-12}}}],
                                                      "thresholds": {"MNG0": 0.5, "MPG0": -0.5}})
    offsets = {1: (0.010, 0.0), 2: (0.0, 0.005), 3: (-0.010, -0.005)}
    off_line = {1: 0.0, 2: 3e-12, 3: 0.0}
    for seed, (first, second) in offsets.items():
        value = 100e-12 + 1e-9 * first - 2e-9 * second + off_line[seed]
        jobs.save(jobs.seed_name("initial", 1, "tt", seed), {"conditions": {"0": {"setup_rise": value}},
                                                            "thresholds": {"MNG0": 0.5 + first, "MPG0": -0.5 + second}})
    predicted, residual = report.linear_prediction("initial", "tt", 0, "setup_rise", found, 3)
    assert predicted == pytest.approx(measure.spread([110e-12, 90e-12, 100e-12])[1], rel=1e-9, abs=0)
    assert residual == pytest.approx(math.sqrt(9e-24 / 3), rel=1e-9, abs=0)


@pytest.mark.parametrize("items", [[{"v": 2.0}, {"v": 1.0}, {"v": 3.0}], [{"v": 1.0}, {"v": 3.0}, {"v": 2.0}]])
def test_least_in_either_order(items):
    assert measure.least(items, "v") == {"v": 1.0}


def test_least_refuses_an_empty_list_or_a_missing_value():
    with pytest.raises(WaveError):
        measure.least([], "v")
    with pytest.raises(WaveError):
        measure.least([{"v": 1.0}, {"v": None}], "v")


def test_pulse_rows_name_the_short_seeds(tmp_path, monkeypatch):
    # Seed 2 is just under the rule and seed 1 just over it
    monkeypatch.setattr(jobs.STORE, "root", tmp_path)
    monkeypatch.setattr(jobs, "VARIANTS", {})
    monkeypatch.setattr(jobs, "CORNERS", ("tt",))
    monkeypatch.setattr(jobs, "DRIVES", (1,))
    monkeypatch.setattr(jobs, "ALL", (0,))
    for seed, ratio in ((1, 1.0001), (2, 0.9999)):
        jobs.save(jobs.pulse_name("kit", 1, "tt", seed), {"ratios": {"0": ratio}})
    rows, figures = report.pulse_rows(2)
    assert figures[0]["least"] == 0.9999 and figures[0]["seed"] == 2 and figures[0]["short"] == [2]
    jobs.save(jobs.pulse_name("kit", 1, "tt", 2), {"ratios": {"0": 1.0}})
    assert report.pulse_rows(2)[1][0]["short"] == []
    (tmp_path / jobs.pulse_name("kit", 1, "tt", 2) / "result.json").unlink()
    with pytest.raises(WaveError):
        report.pulse_rows(2)


def test_report_refuses_a_family_other_than_the_chosen_variant(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "VARIANT_ROOT", tmp_path / "variants")
    jobs.write_variants(["initial", jobs.CHOSEN])
    report.check_family(tmp_path / "family")
    monkeypatch.setattr(jobs, "CHOSEN", "initial")
    with pytest.raises(WaveError, match="differs from the study's chosen variant initial"):
        report.check_family(tmp_path / "family")
