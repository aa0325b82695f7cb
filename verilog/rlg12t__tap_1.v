// rlg12t__tap_1: written by the relatchgen characteriser (python3 -m char verilog) from
// rlg12t__tt_025C_1v80.lib. Remake it with make lib; do not edit it.
`timescale 1ns / 1ps

`celldefine
module rlg12t__tap_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif
endmodule
`endcelldefine
