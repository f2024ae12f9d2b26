// ==============================================================================
// logic_workload_tb.sv   Converting workload for the logic power report
// ==============================================================================

`timescale 1ns/1ps

module logic_workload_tb;

    localparam int SLOTS    = 20;
    localparam int SETTLE   = 12;
    localparam int STEPS    = 96;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  gain = 2'b10;
    logic [15:1] q = '0;
    logic [30:0] out;
    int          step = 0;
    string       vcd;

    bedsa_logic dut (
        .in  ({q, gain, rst_n, clk}),
        .out (out)
    );

    always #0.5 clk = ~clk;

    // Latches on a 96-step staircase over the full scale at gain 4, as the
    // staircase testbench of the whole converter drives it
    function automatic logic [15:1] decision(input int code, input logic coarse);
        logic [15:1] word = '0;
        int          coarse_level = code / 8 > 6 ? 6 : code / 8;
        if (coarse)
            {word[14], word[12], word[10], word[6], word[4], word[2]} = 6'((1 << coarse_level) - 1);
        else
            word = 15'((1 << (code - 8 * coarse_level)) - 1);
        return word;
    endfunction

    logic coarse_next = 1'b0;

    always @(posedge out[23]) begin
        #1.2 q = decision(step * 64 / STEPS, coarse_next);
        if (!coarse_next)
            step = (step + 1) % STEPS;
        coarse_next = ~coarse_next;
    end

    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            vcd = "logic_workload.vcd";
        #10.3 rst_n = 1'b1;
        repeat (SETTLE * SLOTS) @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (STEPS * SLOTS) @(posedge clk);
        $dumpoff;
        $display("logic_workload_tb done");
        $finish(0);
    end

endmodule
