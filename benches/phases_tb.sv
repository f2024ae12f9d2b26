// ==============================================================================
// phases_tb.sv   Sequencer controls for the block benches
// ==============================================================================

`timescale 1ns/1ps

module phases_tb;

    localparam int CONVERSIONS = 10;
    localparam int SLOTS       = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [1:0]  gain;
    logic [2:0]  coarse_count;
    logic [23:0] c;

    bedsa_sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .gain         (gain),
        .coarse_count (coarse_count),
        .fine_count   (4'd0),
        .code         (6'd0),
        .coarse       (),
        .fine         (),
        .c            (c),
        .dout         (),
        .dvalid       ()
    );

    // One line a slot: gain, coarse code, slot index from the first edge, controls
    initial begin
        for (int g = 0; g < 3; g++) begin
            for (int code = 0; code <= 6; code++) begin
                gain         = g == 0 ? 2'b00 : g == 1 ? 2'b01 : 2'b10;
                coarse_count = code[2:0];
                #0.5 rst_n   = 1'b0;
                #0.5 rst_n   = 1'b1;
                for (int slot = 0; slot < CONVERSIONS * SLOTS; slot++) begin
                    #0.5 clk = 1'b1;
                    #0.1 $display("%0d %0d %0d %b", 1 << g, code, slot, c);
                    #0.4 clk = 1'b0;
                end
            end
        end
        $finish(0);
    end

endmodule
