"""Characterisation runs"""

import subprocess

import pytest

from char import characterise, library


def test_missing_kit_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(characterise.RunError, match="PDK_ROOT is not set"):
        characterise.model_library()


def test_kit_without_models_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(characterise.RunError, match="is missing"):
        characterise.model_library()


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(characterise.RunError, match="unknown cell rlg12t__nokit_1"):
        characterise.build_liberty(["rlg12t__nokit_1"], tmp_path, ["tt"])


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(characterise.RunError, match="corner nokit"):
        characterise.build_liberty(["rlg12t__inv_4"], tmp_path, ["nokit"])


def test_cell_without_extracted_netlist_is_refused(tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "rlg12t__inv_4.lef").write_text("MACRO rlg12t__inv_4\n  SIZE 2.300 BY 4.080 ;\n")
    with pytest.raises(characterise.RunError, match="no extracted netlist"):
        characterise.build_liberty(["rlg12t__inv_4"], tmp_path, ["tt"])


def test_failed_ngspice_run_fails_with_its_folder(monkeypatch, tmp_path):
    # An empty model library makes ngspice stop on the missing models at once
    models = tmp_path / "models.lib"
    models.write_text("* empty\n.lib tt\n.endl tt\n")
    monkeypatch.setattr(characterise, "model_library", lambda: models)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "rlg12t__inv_4.spice").write_text(
        ".subckt rlg12t__inv_4 A VGND VNB VPB VPWR Y\n"
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    entry = {"family": "inverter", "drive": 4, "inputs": ["A"], "outputs": ["Y"], "function": {"Y": "!A"}}
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0}
    with pytest.raises(characterise.RunError, match="rlg12t__inv_4 at tt"):
        characterise.simulate("rlg12t__inv_4", entry, corner, tmp_path)


def test_failed_sequential_run_names_its_reason(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0}
    with pytest.raises(characterise.RunError, match="sequential run exited with 1 .*rlg12t__inv_4 is not a sequential cell"):
        characterise.simulate_sequential("rlg12t__inv_4", corner, tmp_path)


def test_sequential_run_at_an_unknown_corner_is_refused(tmp_path):
    with pytest.raises(characterise.RunError, match="corner nokit is not in the limits"):
        characterise.measure_sequential("rlg12t__dlxtp_1", "nokit", tmp_path)


def test_sequential_run_without_a_netlist_is_refused(tmp_path):
    with pytest.raises(library.LibraryError, match="netlist .* cannot be read"):
        characterise.measure_sequential("rlg12t__dlxtp_1", "tt", tmp_path)


@pytest.mark.parametrize("written, message", [(None, "measurements .* cannot be read"), ("{garbled", "is not valid JSON")])
def test_sequential_run_without_readable_measurements_fails(monkeypatch, tmp_path, written, message):
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0}

    def finished(command, **options):
        if written is not None:
            (tmp_path / "char" / "rlg12t__dlxtp_1" / "tt" / "measured.json").write_text(written)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(characterise.subprocess, "run", finished)
    with pytest.raises(characterise.RunError, match=message):
        characterise.simulate_sequential("rlg12t__dlxtp_1", corner, tmp_path)
