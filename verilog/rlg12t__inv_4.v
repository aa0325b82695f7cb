// rlg12t__inv_4: written by the relatchgen characteriser (python3 -m char verilog) from
// rlg12t__tt_025C_1v80.lib. Remake it with make lib; do not edit it.
`timescale 1ns / 1ps

`celldefine
module rlg12t__inv_4 (
    Y,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    assign Y = ~A;

    specify
        (A => Y) = (0.124447, 0.0847634);
    endspecify
endmodule
`endcelldefine
