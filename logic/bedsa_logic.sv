// ==============================================================================
// bedsa_logic.sv   Sequencer and encoder for mixed-mode simulation
// ==============================================================================

`timescale 1ns/1ps

// One input and one output vector, because the co-simulation bridge maps
// ports by position. Bit 0 of a vector is its last element in the bridge.
module bedsa_logic (
    input  logic [18:0] in,
    output logic [30:0] out
);

    logic [15:1] q;
    logic [1:0]  gain;
    logic        rst_n, clk;
    logic [6:1]  coarse_bits;
    logic [15:1] fine_bits;
    logic [5:0]  code, dout;
    logic [23:0] c;
    logic        dvalid;

    assign {q, gain, rst_n, clk} = in;
    assign out = {dvalid, dout, c};

    bedsa_encoder encoder (
        .coarse_bits  (coarse_bits),
        .fine_bits    (fine_bits),
        .coarse_count (),
        .fine_count   (),
        .code         (code)
    );

    bedsa_sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .gain         (gain),
        .q            (q),
        .code         (code),
        .coarse_bits  (coarse_bits),
        .fine_bits    (fine_bits),
        .c            (c),
        .dout         (dout),
        .dvalid       (dvalid)
    );

endmodule
