# Gated-register constraints

# Time the ports against a virtual clock until the clock gates exist
create_clock -name CLK -period 5.0

# Budget the ports
set_input_delay 1.0 -clock CLK [all_inputs]
set_output_delay 1.0 -clock CLK [all_outputs]

# Drive and load the ports
set_driving_cell -lib_cell rlg12t__inv_4 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
