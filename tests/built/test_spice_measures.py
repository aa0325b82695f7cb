"""The ngspice output parser of the transient decks: complete, missing and garbled measurements"""

import pathlib

import pytest

from spice_measures import MeasureError, kit_mode, measurements, parameters


# Output of the latch's deck
OUTPUT = """Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
hold_high_q         =  1.595940e+00 at=  4.164500e-09
hold_low_q          =  2.696117e-03 at=  8.428500e-09
"""


def test_complete_output_is_read():
    assert measurements(OUTPUT, ["hold_high_q", "hold_low_q"]) == {"hold_high_q": 1.59594, "hold_low_q": 2.696117e-3}


def test_missing_measurement_is_refused():
    output = OUTPUT + "Error: measure  pulse_width  trig(TARG) : out of interval\n"
    with pytest.raises(MeasureError, match="printed no pulse_width; ngspice said: Error: measure  pulse_width"):
        measurements(output, ["hold_high_q", "pulse_width"])


@pytest.mark.parametrize("word, message", [
    ("failed", "hold_high_q is 'failed', not a number"),
    ("1.5e-0x", "hold_high_q is '1.5e-0x', not a number"),
    ("nan", "hold_high_q is nan"),
    ("", "hold_high_q is '', not a number"),
])
def test_garbled_measurement_is_refused(word, message):
    output = OUTPUT.replace("1.595940e+00 at=  4.164500e-09", word)
    with pytest.raises(MeasureError, match=message):
        measurements(output, ["hold_high_q", "hold_low_q"])



# Output of the clock gates' deck
GATE_OUTPUT = """Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
clk_high            =  9.998000e-10 targ=  3.999e-09 trig=  2.999e-09
gated_max           =  2.103000e-03 at=  5.164500e-09
"""


def test_complete_clock_gate_output_is_read():
    assert measurements(GATE_OUTPUT, ["clk_high", "gated_max"]) == {"clk_high": 9.998e-10, "gated_max": 2.103e-3}


def test_missing_pulse_is_refused():
    output = GATE_OUTPUT + "Error: measure  pulse_after  trig(TARG) : out of interval\n"
    with pytest.raises(MeasureError, match="printed no pulse_after; ngspice said: Error: measure  pulse_after"):
        measurements(output, ["clk_high", "pulse_after"])


@pytest.mark.parametrize("word, message", [
    ("failed", "gated_max is 'failed', not a number"),
    ("2.1e-0x", "gated_max is '2.1e-0x', not a number"),
    ("inf", "gated_max is inf"),
])
def test_garbled_clock_gate_measurement_is_refused(word, message):
    output = GATE_OUTPUT.replace("2.103000e-03 at=  5.164500e-09", word)
    with pytest.raises(MeasureError, match=message):
        measurements(output, ["clk_high", "gated_max"])



def test_parameters_keep_numbers_and_leave_out_the_filled_ones():
    assert parameters(".param vdd=$VDD drive=$DRIVE\n.param band=0.1 margin=3 pulse=1.35n\n") == {"band": 0.1, "margin": 3.0}


# Every deck that the built cells' tests run
DECKS = ["dlclkp_transient.sp", "dlxtp_1_ss_hold.sp", "dlxtp_1_transient.sp", "dlxtp_1_tt_setup.sp",
         "inv_4_tt_delay.sp"]


def test_every_deck_runs_one_thread_and_prints_its_mode():
    cases = pathlib.Path(__file__).resolve().parents[1] / "cases"
    for name in DECKS:
        text = (cases / name).read_text()
        assert '\nset num_threads=1\nrun\necho "MODE $ngbehavior"\n' in text, \
            f"{name} does not set one thread and print its mode"


def test_output_in_the_kit_mode_is_taken():
    kit_mode(OUTPUT + "MODE hsa\n")


@pytest.mark.parametrize("line, message", [
    ("", "printed its mode 0 times"),
    ("MODE\n", "ngbehavior unset, not the kit's hsa"),
    ("MODE ps\n", "ngbehavior ps, not the kit's hsa"),
    ("MODE hsa\nMODE hsa\n", "printed its mode 2 times"),
])
def test_output_without_the_kit_mode_is_refused(line, message):
    with pytest.raises(MeasureError, match=message):
        kit_mode(OUTPUT + line)
