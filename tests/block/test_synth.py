"""Refusals of the synthesis script"""

import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "lib" / "rlg12t__tt_025C_1v80.lib"
RTL = (ROOT / "block" / "gated_register.v").read_text()

PORTS = "module gated_register (input wire [7:0] D, output wire [31:0] Q);\n"


def synthesise(folder, rtl=RTL, liberty=True):
    """Run block/synth.tcl in a copy of the project layout; the exit code and everything it printed."""
    (folder / "block").mkdir()
    shutil.copy(ROOT / "block" / "synth.tcl", folder / "block")
    if rtl is not None:
        (folder / "block" / "gated_register.v").write_text(rtl)
    if liberty:
        (folder / "build" / "lib").mkdir(parents=True)
        shutil.copy(LIBERTY, folder / "build" / "lib")
    print(f"synth: yosys in {folder}")
    environment = {name: value for name, value in os.environ.items() if name != "TMPDIR"}
    run = subprocess.run(["yosys", "-q", "-c", "block/synth.tcl"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def test_gated_register_maps_to_inverter_pairs_and_latches_from_rtl(tmp_path):
    code, output = synthesise(tmp_path)
    assert code == 0, output
    netlist = (tmp_path / "build" / "block" / "gated_register.v").read_text()
    assert netlist.count("rlg12t__inv_4 ") == 64
    assert netlist.count("rlg12t__dlxtp_1 ") == 8
    assert "assign" not in netlist
    assert "rlg12t__dlxtp_1" not in RTL


def test_missing_liberty_stops(tmp_path):
    code, output = synthesise(tmp_path, liberty=False)
    assert code != 0
    assert "the Liberty file build/lib/rlg12t__tt_025C_1v80.lib is missing" in output


def test_missing_rtl_stops(tmp_path):
    code, output = synthesise(tmp_path, rtl=None)
    assert code != 0
    assert "the RTL file block/gated_register.v is missing" in output


def test_unknown_cell_stops(tmp_path):
    code, output = synthesise(tmp_path, RTL.replace("rlg12t__inv_4 second", "rlg12t__inv_9 second"))
    assert code != 0
    assert "rlg12t__inv_9" in output


def test_double_inversion_left_to_abc_is_refused(tmp_path):
    code, output = synthesise(tmp_path, PORTS + "    assign Q = {4{~(~D)}};\nendmodule\n")
    assert code != 0
    assert "holds an assign statement" in output


def test_cell_missing_from_liberty_is_refused(tmp_path):
    rtl = ("(* blackbox *)\nmodule rlg12t__buf_2 (input wire A, output wire X);\nendmodule\n\n" + PORTS +
           "    genvar bit_index;\n"
           "    generate\n"
           "        for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1) begin : buffers\n"
           "            rlg12t__buf_2 buffer (.A(D[bit_index % 8]), .X(Q[bit_index]));\n"
           "        end\n"
           "    endgenerate\n"
           "endmodule\n")
    code, output = synthesise(tmp_path, rtl)
    assert code != 0
    assert "cells that are not in" in output
