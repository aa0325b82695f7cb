// Cells without a Liberty

// The D latch stands here as a black box until the latch characterisation
// writes its Liberty, so that synthesis can keep its instances
(* blackbox *)
module rlg12t__dlxtp_1 (
    input  wire D,
    input  wire GATE,
    output wire Q
);
endmodule
