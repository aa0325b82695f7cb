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


GRID = '"0.1, 0.2, 0.3", "0.4, -0.05, 0.6", "0.7, 0.8, 0.9"'


def latch_library(setup=GRID, enable="GATE", function="IQ", pulse="0.1, 0.8, 2.5", pulse_type="min_pulse_width"):
    constraint = f'index_1 ("0.01, 0.5, 1.5"); index_2 ("0.01, 0.5, 1.5"); values ({{}});'
    delay = f'index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); values ({ROWS});'
    return f"""library (x) {{
  cell ("rlg12t__dlxtp_1") {{
    latch ("IQ", "IQN") {{ enable : "{enable}"; data_in : "D"; }}
    pin ("D") {{
      direction : input;
      timing () {{ related_pin : "GATE"; timing_type : setup_falling;
        rise_constraint ("c") {{ {constraint.format(setup)} }} fall_constraint ("c") {{ {constraint.format(GRID)} }} }}
      timing () {{ related_pin : "GATE"; timing_type : hold_falling;
        rise_constraint ("c") {{ {constraint.format(GRID)} }} fall_constraint ("c") {{ {constraint.format(GRID)} }} }}
    }}
    pin ("GATE") {{
      direction : input;
      timing () {{ related_pin : "GATE"; timing_type : {pulse_type};
        rise_constraint ("w") {{ index_1 ("0.01, 0.5, 1.5"); values ("{pulse}"); }} }}
    }}
    pin ("Q") {{
      direction : output;
      function : "{function}";
      timing () {{ related_pin : "D"; timing_type : combinational; cell_rise ("t") {{ {delay} }} cell_fall ("t") {{ {delay} }} }}
      timing () {{ related_pin : "GATE"; timing_type : rising_edge; cell_rise ("t") {{ {delay} }} cell_fall ("t") {{ {delay} }} }}
    }}
  }}
}}"""


def test_latch_holds_its_state_while_gate_is_low():
    model = text(latch_library())
    assert "    always @(D or GATE)\n        if (GATE)\n            IQ = D;" in model
    assert "assign Q = IQ;" in model


def test_latch_paths_and_checks_are_the_middle_entries():
    model = text(latch_library())
    assert "(D => Q) = (0.05, 0.05);" in model
    assert "(posedge GATE => (Q +: D)) = (0.05, 0.05);" in model
    assert "$setuphold(negedge GATE, posedge D, -0.05, -0.05);" in model
    assert "$setuphold(negedge GATE, negedge D, -0.05, -0.05);" in model
    assert "$width(posedge GATE, 0.8);" in model


def test_setup_of_each_edge_comes_from_its_own_table():
    model = text(latch_library(setup='"0.1, 0.2, 0.3", "0.4, 0.55, 0.6", "0.7, 0.8, 0.9"'))
    assert "$setuphold(negedge GATE, posedge D, 0.55, -0.05);" in model
    assert "$setuphold(negedge GATE, negedge D, -0.05, -0.05);" in model


@pytest.mark.parametrize("source, message", [
    (latch_library(enable="CLK"), "latch reads CLK, which is not an input"),
    (latch_library(function="!IQ"), "not the latch state IQ"),
    (latch_library(pulse_type="recovery_falling"), "recovery_falling of GATE is a check"),
    (latch_library().replace("timing_type : hold_falling", "timing_type : hold_rising"), "hold_rising of D is a check"),
    (latch_library(pulse="0.1, 0.8"), "do not fit its indices"),
])
def test_garbled_latch_is_refused(source, message):
    with pytest.raises((verilog.VerilogError, liberty.LibertyError), match=message):
        text(source)


def test_latch_without_a_hold_table_is_refused():
    source = latch_library()
    start = source.index("timing () { related_pin : \"GATE\"; timing_type : hold_falling;")
    end = source.index("} }\n", start) + 3
    with pytest.raises(verilog.VerilogError, match="no hold_falling table"):
        text(source[:start] + source[end:])
