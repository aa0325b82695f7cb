"""Verilog models from the typical Liberty"""

import pytest

from char import liberty, verilog

ROWS = '"0.01, 0.02, 0.03", "0.04, 0.05, 0.06", "0.07, 0.08, 0.09"'


def library(rise_rows=ROWS, fall_rows=ROWS.replace("0.0", "0.1"), function="(!A)", extra=""):
    return f"""library (x) {{
  cell ("rlg12t__inv_4") {{
    area : 9.384;
    pg_pin ("VGND") {{ pg_type : primary_ground; }}
    pg_pin ("VPWR") {{ pg_type : primary_power; }}
    pin ("A") {{ direction : input; capacitance : 0.01; }}
    pin ("Y") {{
      direction : output;
      function : "{function}";
      timing () {{
        related_pin : "A";
        cell_rise ("t") {{ index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); values ({rise_rows}); }}
        cell_fall ("t") {{ index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); values ({fall_rows}); }}
        {extra}
      }}
    }}
  }}
}}"""


def text(source):
    return verilog.module(liberty.parse(source).one("cell"), "x.lib")


def test_specify_delays_are_the_middle_entries_of_rise_and_fall():
    model = text(library())
    assert "(A => Y) = (0.05, 0.15);" in model


def test_function_becomes_an_assignment():
    assert "assign Y = ~A;" in text(library())


def test_power_pins_are_optional_ports():
    model = text(library())
    assert "`ifdef USE_POWER_PINS\n    , VPWR, VGND\n`endif" in model


def test_negative_middle_delay_is_refused():
    rows = '"0.01, 0.02, 0.03", "0.04, -0.05, 0.06", "0.07, 0.08, 0.09"'
    with pytest.raises(verilog.VerilogError, match="cannot be negative"):
        text(library(rise_rows=rows))


def test_missing_table_is_refused():
    source = library().replace('cell_fall ("t")', 'fall_transition ("t")')
    with pytest.raises(verilog.VerilogError, match="0 cell_fall tables"):
        text(source)


def test_function_of_an_unknown_pin_is_refused():
    with pytest.raises(verilog.VerilogError, match="reads B"):
        text(library(function="(!B)"))


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(verilog.VerilogError, match="cannot be read"):
        verilog.write_all(tmp_path / "nokit.lib", tmp_path)


def test_liberty_without_cells_is_refused(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (x) { time_unit : 1ns; }")
    with pytest.raises(verilog.VerilogError, match="holds no cell"):
        verilog.write_all(path, tmp_path)
