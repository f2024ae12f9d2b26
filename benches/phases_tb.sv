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
    logic [15:1] q;
    logic [23:0] c;

    bedsa_sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .gain         (gain),
        .q            (q),
        .code         (6'd0),
        .coarse_bits  (),
        .fine_bits    (),
        .c            (c),
        .dout         (),
        .dvalid       ()
    );

    // Coarse latches high up to the code, on the six coarse positions
    function automatic logic [15:1] coarse_latches(input int code);
        logic [6:1] levels = 6'((1 << code) - 1);
        logic [15:1] word = '0;
        {word[14], word[12], word[10], word[6], word[4], word[2]} = levels;
        return word;
    endfunction

    // One line a slot: gain, coarse code, slot index from the first conversion,
    // controls. The two edges of the reset release come first and are not listed.
    initial begin
        for (int g = 0; g < 3; g++) begin
            for (int code = 0; code <= 6; code++) begin
                gain       = g == 0 ? 2'b00 : g == 1 ? 2'b01 : 2'b10;
                q          = coarse_latches(code);
                #0.5 rst_n = 1'b0;
                #0.5 rst_n = 1'b1;
                repeat (2) begin
                    #0.5 clk = 1'b1;
                    #0.5 clk = 1'b0;
                end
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
