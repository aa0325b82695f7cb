"""The kit's column of the feedback length study"""

import json
import math

import pytest

from study.feedback_length import __main__ as study, jobs, measure, report

BOUNDARY = 100e-12
TAU = 150e-12


class StandIn:
    """A bench whose latch decides at BOUNDARY and regenerates with TAU; full never passes."""

    def __init__(self, folder, drive, length, corner, circuit=None, sense=True):
        self.latch = f"xdut.{circuit['latch']}"
        self.full_width = 5e-9
        self.sense = sense
        self.runs = 0

    def condition(self, load_pf, clock_slew):
        pass

    def precise(self):
        pass

    def run(self, case, offset):
        self.runs += 1
        if case == "setup_fall":
            return {"decision": self.sense, "half": True, "full": True}, 0.0, 0.0, None
        decided = offset > BOUNDARY
        return {"decision": decided == self.sense, "half": decided, "full": False}, 1.0, 0.0, None

    def decision_delay(self, case, offset):
        return self.run(case, offset)[0]["decision"], 1e-9 - TAU * math.log(offset - BOUNDARY)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "OUT", tmp_path)
    monkeypatch.setattr(jobs, "corner_settings", lambda name: {"name": name, "vdd": 1.8})
    monkeypatch.setattr(jobs, "kit_circuit", lambda drive, corner: {"latch": "xkit.node"})
    return tmp_path


def test_kit_job_keeps_a_criterion_without_boundary(stand_in, monkeypatch):
    monkeypatch.setattr(jobs.benches, "GateBench", StandIn)
    result = jobs.kit_gate(1, "ss")
    print(f"kit job: decision {result['setup_rise']['decision']['value']:g} s, tau {result['fit']['tau']:g} s")
    assert result["setup_rise"]["decision"]["value"] == pytest.approx(BOUNDARY, abs=0.5e-12)
    assert result["setup_rise"]["full"]["value"] is None
    assert "still fails" in result["setup_rise"]["full"]["error"]
    assert result["fit"]["tau"] == pytest.approx(TAU, rel=1e-6)
    assert result["allowance"] == jobs.KIT_ALLOWANCE
    saved = json.loads((stand_in / "kit_x1_ss" / "result.json").read_text())
    assert saved["kind"] == "kit" and saved["setup_rise"]["full"]["value"] is None


def test_kit_job_refuses_a_latch_node_of_the_opposite_sense(stand_in, monkeypatch):
    monkeypatch.setattr(jobs.benches, "GateBench", lambda *arguments, **options: StandIn(*arguments, **options, sense=False))
    with pytest.raises(measure.MeasureError, match="does not follow GATE"):
        jobs.kit_gate(4, "tt")
    assert not (stand_in / "kit_x4_tt" / "result.json").exists()


def test_kit_step_skips_a_finished_job(stand_in):
    (stand_in / "kit_x1_tt").mkdir()
    (stand_in / "kit_x1_tt" / "result.json").write_text("{}")
    tasks = study.kit_tasks()
    assert ("kit_gate", (1, "tt")) not in tasks
    assert len(tasks) == len(jobs.KIT_DRIVES) * len(jobs.CORNERS) - 1


def kit_result(drive=1, corner="ss", tau=160e-12, full=230e-12):
    fit = {"tau": tau, "residual": 10e-12, "distances": [1e-14, 1e-13, 1e-12]}
    if tau is None:
        fit = {"tau": None, "error": "no decision boundary to fit from"}
    found = {"value": full}
    if full is None:
        found["error"] = "the greatest scanned offset 1.6e-09 still fails"
    return {"kind": "kit", "drive": drive, "corner": corner, "allowance": 0.01, "fit": fit,
            "setup_rise": {"decision": {"value": 120e-12}, "half": {"value": 120e-12}, "full": found}}


def write(folder, result):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(result if isinstance(result, str) else json.dumps(result))
    return folder


def test_kit_result_is_read(tmp_path):
    found = report.load_kit(1, "ss", write(tmp_path, kit_result()))
    assert (found["tau"], found["full"], found["allowance"], found["errors"]) == (160e-12, 230e-12, 0.01, [])


def test_kit_result_without_a_boundary_gives_its_reason(tmp_path):
    found = report.load_kit(1, "ss", write(tmp_path, kit_result(tau=None, full=None)))
    assert found["tau"] is None and found["full"] is None
    assert found["errors"] == ["time constant: no decision boundary to fit from",
                               "full setup: the greatest scanned offset 1.6e-09 still fails"]


def test_missing_kit_result_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing; run python3 -m study.feedback_length kit"):
        report.load_kit(1, "ss", tmp_path)


def garbled(text):
    result = kit_result()
    if text == "no reason":
        result["setup_rise"]["full"] = {"value": None}
    elif text == "infinite":
        result["fit"]["tau"] = float("inf")
    elif text == "no fit":
        del result["fit"]
    elif text == "text":
        result["setup_rise"]["full"]["value"] = "230 ps"
    elif text == "other corner":
        result["corner"] = "tt"
    else:
        return text
    return json.dumps(result)


@pytest.mark.parametrize("text, message", [
    ("", "garbled"),
    ('{"kind": "kit", "drive": 1', "garbled"),
    ("[]", "garbled"),
    ("no reason", "no value and no reason"),
    ("infinite", "not a finite number"),
    ("no fit", "garbled"),
    ("text", "not a finite number"),
    ("other corner", "holds kit X = 1 at tt"),
])
def test_garbled_kit_result_fails(tmp_path, text, message):
    with pytest.raises(measure.MeasureError, match=message):
        report.load_kit(1, "ss", write(tmp_path, garbled(text)))


def gate(drive, length, corner, tau, least, greatest):
    """A nominal gate job whose least condition comes second, to catch a pick by position."""
    def condition(load, value):
        return {"load_pf": load, "clock_slew": jobs.SLEWS[0], "cases": {"setup_rise": {"full": {"value": value}}}}
    return {"kind": "gate", "drive": drive, "length": length, "corner": corner, "fit": {"tau": tau},
            "conditions": [condition(jobs.LOADS[drive][1], greatest), condition(jobs.LOADS[drive][0], least)]}


def kits(full_x4=229e-12):
    return {(drive, corner): {"tau": 60e-12 * drive if corner == "tt" else 160e-12, "allowance": 0.01,
                              "full": (full_x4 if drive == 4 else 231e-12) if corner == "ss" else 100e-12,
                              "errors": [] if full_x4 or drive == 1 or corner == "tt" else ["full setup: none"]}
            for drive in jobs.KIT_DRIVES for corner in jobs.CORNERS}


def gates():
    found = []
    for drive, length in ((1, 0.15), (1, 0.18), (4, 0.18), (4, 0.25)):
        for corner, scale in (("tt", 1), ("ss", 2)):
            found.append(gate(drive, length, corner, scale * length * 1e-9, scale * (drive + length) * 1e-10, 1.0))
    return found


def test_kit_rows_pick_the_least_load_at_ss_and_both_fits():
    rows = report.kit_rows(gates(), kits(), 0.18)
    print("rows: " + ", ".join(f"{row['netlist']} X = {row['drive']} L = {row['length']}" for row in rows))
    assert [(row["netlist"], row["drive"], row["length"]) for row in rows] == [
        ("ours", 1, 0.15), ("ours", 1, 0.18), ("ours", 4, 0.18), ("kit", 1, None), ("kit", 4, None)]
    ours = rows[2]
    assert (ours["tau_tt"], ours["tau_ss"], ours["full_tt"], ours["full_ss"]) == pytest.approx(
        (0.18e-9, 0.36e-9, 4.18e-10, 2 * 4.18e-10))
    assert ours["allowance"] == 0.0
    kit = rows[4]
    assert (kit["tau_tt"], kit["tau_ss"], kit["full_tt"], kit["full_ss"], kit["allowance"]) == (
        240e-12, 160e-12, 100e-12, 229e-12, 0.01)


def test_kit_rows_carry_a_missing_boundary():
    row = report.kit_rows(gates(), kits(full_x4=None), 0.18)[-1]
    assert row["full_ss"] is None
    assert row["errors"] == ["ss, full setup: none"]


def test_kit_rows_need_both_corners():
    with pytest.raises(measure.MeasureError, match=r"results at \['tt'\] only"):
        report.kit_rows([result for result in gates() if result["corner"] == "tt" or result["length"] != 0.15],
                        kits(), 0.18)


def test_kit_rows_need_the_least_condition():
    found = gates()
    found[1]["conditions"].pop()
    with pytest.raises(measure.MeasureError, match="no run at the least load"):
        report.kit_rows(found, kits(), 0.18)


def test_keeper_length_of_the_template():
    assert report.keeper_length() == 0.18


@pytest.mark.parametrize("text", [None, "", "variable keeper_length\n", "variable keeper_length 0.18um\n"])
def test_keeper_length_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "template.tcl"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match="gives no keeper_length"):
        report.keeper_length(path)
