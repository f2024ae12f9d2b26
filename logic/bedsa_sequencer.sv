// ==============================================================================
// bedsa_sequencer.sv   Conversion sequencer and output registers
// ==============================================================================

`timescale 1ns/1ps

module bedsa_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  gain,
    input  logic [2:0]  coarse_count,
    input  logic [3:0]  fine_count,
    input  logic [5:0]  code,
    output logic [2:0]  coarse,
    output logic [3:0]  fine,
    output logic [23:0] c,
    output logic [5:0]  dout,
    output logic        dvalid
);

    localparam int LAST_SLOT = 19;
    localparam int BLANK     = 8;

    // Control bit positions
    localparam int P1E = 0,  P1 = 1,   IN_A = 2,  IN_2 = 3,  IN_4 = 4,  VCM_A = 5;
    localparam int VCM_2 = 6, VCM_4 = 7, TS_2 = 8, TS_4 = 9,  TH_2 = 10, TH_4 = 11;
    localparam int D4H = 12, D4L = 13, D2H = 14, D2L = 15, D1H = 16, D1L = 17;
    localparam int D1B = 18, TRK = 19, AZC = 20, AZF = 21, AZ = 22,  STROBE = 23;

    localparam logic [23:0] RESET_CONTROLS = (24'd1 << P1E) | (24'd1 << P1) | (24'd1 << VCM_A)
                                           | (24'd1 << VCM_2) | (24'd1 << VCM_4) | (24'd1 << TH_2)
                                           | (24'd1 << TH_4) | (24'd1 << AZC) | (24'd1 << AZ);

    logic [4:0]  slot, slot_next;
    logic [1:0]  gain_held, gain_next;
    logic [3:0]  results_seen;
    logic [23:0] c_next;

    assign slot_next = (slot == LAST_SLOT[4:0]) ? 5'd0 : slot + 5'd1;

    // GAIN is taken only at the edge that starts Phi1
    assign gain_next = (slot_next == 5'd0) ? gain : gain_held;

    // Phase decode for the slot that the next edge starts
    logic phi1, phi2, phi3, gain2, gain4, zero_coarse, zero_fine;

    assign phi1        = slot_next <= 5'd3;
    assign phi2        = slot_next >= 5'd4 && slot_next <= 5'd11;
    assign phi3        = slot_next >= 5'd12;
    assign gain2       = |gain_next;
    assign gain4       = gain_next[1];
    assign zero_coarse = slot_next >= 5'd1 && slot_next <= 5'd3;
    assign zero_fine   = slot_next == 5'd10 || slot_next == 5'd11;

    assign c_next[P1E]    = slot_next <= 5'd2;
    assign c_next[P1]     = phi1;
    assign c_next[IN_A]   = phi1;
    assign c_next[IN_2]   = phi1 & gain2;
    assign c_next[IN_4]   = phi1 & gain4;
    assign c_next[VCM_A]  = phi2;
    assign c_next[VCM_2]  = phi2 | (phi1 & ~gain2);
    assign c_next[VCM_4]  = phi2 | (phi1 & ~gain4);
    assign c_next[TS_2]   = gain2 | phi3;
    assign c_next[TS_4]   = gain4 | phi3;
    assign c_next[TH_2]   = ~(gain2 | phi3);
    assign c_next[TH_4]   = ~(gain4 | phi3);
    assign c_next[D4H]    = phi3 & coarse[2];
    assign c_next[D4L]    = phi3 & ~coarse[2];
    assign c_next[D2H]    = phi3 & coarse[1];
    assign c_next[D2L]    = phi3 & ~coarse[1];
    assign c_next[D1H]    = phi3 & coarse[0];
    assign c_next[D1L]    = phi3 & ~coarse[0];
    assign c_next[D1B]    = phi3;
    assign c_next[TRK]    = (slot_next >= 5'd4 && slot_next <= 5'd8) | phi3;
    assign c_next[AZC]    = zero_coarse;
    assign c_next[AZF]    = zero_fine;
    assign c_next[AZ]     = zero_coarse | zero_fine;
    assign c_next[STROBE] = slot_next == 5'd9 || slot_next == 5'd0;

    // Slot counter, gain and phase registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            slot      <= LAST_SLOT[4:0];
            gain_held <= 2'b00;
            c         <= RESET_CONTROLS;
        end else begin
            slot      <= slot_next;
            gain_held <= gain_next;
            c         <= c_next;
        end

    // Coarse capture at the edge that starts slot 11
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            coarse <= 3'd0;
        else if (slot_next == 5'd11)
            coarse <= coarse_count;

    // Fine capture at the edge that starts slot 2
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            fine <= 4'd0;
        else if (slot_next == 5'd2)
            fine <= fine_count;

    // Output code at the edge that starts slot 3. The first BLANK results after
    // reset are dropped, because the boosted lines, the offset storage and the
    // common-mode loop take that long to settle from reset.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            results_seen <= 4'd0;
        else if (slot_next == 5'd3 && results_seen != BLANK[3:0])
            results_seen <= results_seen + 4'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            dout <= 6'd0;
        else if (slot_next == 5'd3 && results_seen == BLANK[3:0])
            dout <= code;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            dvalid <= 1'b0;
        else
            dvalid <= slot_next == 5'd3 && results_seen == BLANK[3:0];

endmodule
