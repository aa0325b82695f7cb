// rlg12t__dlxtp_1: written by the relatchgen characteriser (python3 -m char verilog) from
// rlg12t__tt_025C_1v80.lib. Remake it with make lib; do not edit it.
`timescale 1ns / 1ps

`celldefine
module rlg12t__dlxtp_1 (
    Q,
    D,
    GATE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D;
    input GATE;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    reg IQ;

    always @(D or GATE)
        if (GATE)
            IQ = D;
    assign Q = IQ;

    specify
        (D => Q) = (0.219746, 0.263549);
        (posedge GATE => (Q +: D)) = (0.264472, 0.270436);
        $setuphold(negedge GATE, posedge D, -0.0541219, 0.071932);
        $setuphold(negedge GATE, negedge D, 0.182817, -0.0772868);
        $width(posedge GATE, 0.833333);
    endspecify
endmodule
`endcelldefine
