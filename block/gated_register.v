// Gated-register block

module gated_register (
    input  wire [7:0]  D,
    input  wire        GATE,
    output wire [31:0] Q,
    output wire [7:0]  LATCHED
);

    localparam WORDS = 4;
    localparam BITS  = 8;

    // Buffer the data bus once per word with a named inverter pair, so that
    // abc cannot fold the double inversion into a wire
    genvar word, index;
    generate
        for (word = 0; word < WORDS; word = word + 1) begin : words
            for (index = 0; index < BITS; index = index + 1) begin : bits
                wire inverted;

                rlg12t__inv_4 first (
                    .A(D[index]),
                    .Y(inverted)
                );

                rlg12t__inv_4 second (
                    .A(inverted),
                    .Y(Q[BITS * word + index])
                );
            end
        end
    endgenerate

    // Latch the data bus while GATE is high. Yosys maps the latches with the
    // typical Liberty; GATE comes from a port until the clock gates exist.
    reg [7:0] latched;

    always @(D or GATE)
        if (GATE)
            latched = D;

    assign LATCHED = latched;

endmodule
