// ==============================================================================
// logic_reset_tb.sv   Unknown outputs from power-up and reset
// ==============================================================================

`timescale 1ns/1ps

module logic_reset_tb;

    localparam int  SLOTS       = 20;
    localparam real SAMPLE_NS   = 0.25;
    localparam real POWER_UP_NS = 50.3;
    localparam real RUN_NS      = 600.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [1:0]  gain = 2'b10;
    logic [15:1] q = 'x;
    logic [30:0] out;
    logic [30:0] unknown = '0;
    int          samples = 0;
    int          fine_level = 15;

    bedsa_logic dut (
        .in  ({q, gain, rst_n, clk}),
        .out (out)
    );

    always #0.5 clk = ~clk;

    // Latches power up unknown and hold a clean thermometer from their first
    // decision on
    always @(posedge out[23]) begin
        #1.2 q = 15'((1 << fine_level) - 1);
        fine_level = fine_level == 0 ? 15 : fine_level - 1;
    end

    // Every output bit, from the first sample to the end
    initial begin
        #0.01;
        forever begin
            for (int bit_index = 0; bit_index < 31; bit_index++)
                if (out[bit_index] !== 1'b0 && out[bit_index] !== 1'b1)
                    unknown[bit_index] = 1'b1;
            samples++;
            #(SAMPLE_NS);
        end
    end

    // Power-up with RST_N low and no latch decision, then a reset in
    // mid-conversion with the gain moved while it is low
    initial begin
        rst_n = 1'b0;
        #(POWER_UP_NS) rst_n = 1'b1;
        #(RUN_NS / 2);
        #0.37 rst_n = 1'b0;
        #1.1 gain = 2'b01;
        #2.4 rst_n = 1'b1;
        #(RUN_NS / 2);

        for (int bit_index = 0; bit_index < 31; bit_index++)
            if (unknown[bit_index])
                $display("out[%0d] unknown at some sample", bit_index);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("logic_reset_tb done");
        $finish(0);
    end

endmodule
