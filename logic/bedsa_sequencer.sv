// ==============================================================================
// bedsa_sequencer.sv   Conversion sequencer and output registers
// ==============================================================================

`timescale 1ns/1ps

module bedsa_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  gain,
    input  logic [15:1] q,
    input  logic [5:0]  code,
    output logic [6:1]  coarse_bits,
    output logic [15:1] fine_bits,
    output logic [23:0] c,
    output logic [5:0]  dout,
    output logic        dvalid
);

    localparam int SLOTS          = 20;
    localparam int COARSE_CAPTURE = 11;
    localparam int FINE_CAPTURE   = 2;
    localparam int OUTPUT_SLOT    = 5;
    localparam int GAIN_SLOT      = 18;
    localparam int BLANK          = 8;

    // Control bit positions
    localparam int P1E = 0,  P1 = 1,   IN_A = 2,  IN_2 = 3,  IN_4 = 4,  VCM_A = 5;
    localparam int VCM_2 = 6, VCM_4 = 7, TS_2 = 8, TS_4 = 9,  TH_2 = 10, TH_4 = 11;
    localparam int D4H = 12, D4L = 13, D2H = 14, D2L = 15, D1H = 16, D1L = 17;
    localparam int D1B = 18, TRK = 19, AZC = 20, AZF = 21, AZ = 22,  STROBE = 23;

    localparam logic [23:0] RESET_CONTROLS = 24'h50_0CE3;

    // Slots first to last, taken modulo SLOTS
    function automatic logic [SLOTS-1:0] span(input int first, input int last);
        logic [SLOTS-1:0] mask = '0;
        for (int s = first; s <= last; s++)
            mask[((s % SLOTS) + SLOTS) % SLOTS] = 1'b1;
        return mask;
    endfunction

    // Edges of each control group, bit s for the edge that starts slot s
    localparam logic [SLOTS-1:0] SAMPLING_EDGES   = span(0, 0) | span(3, 4) | span(12, 12);
    localparam logic [SLOTS-1:0] HOLDING_EDGES    = span(0, 0) | span(12, 12);
    localparam logic [SLOTS-1:0] COMPARATOR_EDGES = span(0, 1) | span(4, 4) | span(9, 10)
                                                  | span(12, 12);
    localparam logic [SLOTS-1:0] OUTPUT_EDGES     = span(OUTPUT_SLOT, OUTPUT_SLOT + 1);

    logic [4:0]  pair;
    (* keep *) logic [9:0] pair_is;
    logic        parity;
    logic [1:0]  reset_sync;
    logic [2:0]  blank_count;
    logic [2:0]  decided;
    logic [1:0]  low_sum, high_sum;
    logic        counting, released, gain2, gain4, ready;
    logic        phase1, holding_phase3, holding_phase3_early;
    logic        sampling_to_0, sampling_to_3, sampling_to_4;
    logic        sampling_to_0_early, sampling_to_3_early, sampling_to_4_early;
    logic        comparator_to_0, comparator_to_1, comparator_to_4, comparator_to_9;
    logic        comparator_to_10, comparator_to_12;
    logic        comparator_to_0_early, comparator_to_1_early, comparator_to_4_early;
    logic        comparator_to_9_early, comparator_to_10_early, comparator_to_12_early;
    logic        reset_clock, sampling_clock, holding_clock, comparator_clock;
    logic        coarse_clock, fine_clock, output_clock, house_clock;
    logic [23:0] next_controls;
    wire  [23:0] control_levels;

    // ==========================================================================
    // Slot decode
    // ==========================================================================
    // Slot s is pair s / 2 and parity s % 2. The pair count is a five-bit
    // Johnson counter, decoded once into one wire a pair, and a run of slots
    // is a run of pairs with at most one odd or even slot added at each end.

    function automatic int wrap(input int value, input int modulus);
        return ((value % modulus) + modulus) % modulus;
    endfunction

    // The Johnson bit, or its complement, that is high for pairs first to first + 4
    function automatic logic five(input logic [4:0] state, input int first);
        int bit_index = wrap(first - 1, 10);
        return bit_index < 5 ? state[bit_index] : ~state[bit_index - 5];
    endfunction

    // Pairs first to last, from the decoded pairs
    function automatic logic pairs(input logic [9:0] state, input int first, input int last);
        logic result = 1'b0;
        for (int k = first; k <= last; k++)
            result = result | state[wrap(k, 10)];
        return result;
    endfunction

    // Current slot within first to last, at most ten slots
    function automatic logic during(input logic [9:0] state, input logic odd, input int first,
                                    input int last);
        int low = wrap(first, SLOTS), high = wrap(last, SLOTS);
        int length = wrap(high - low, SLOTS) + 1;
        logic head = 1'b0, body = 1'b0, tail = 1'b0;
        if (low % 2 == 1) begin
            head = pairs(state, low / 2, low / 2) & odd;
            low = wrap(low + 1, SLOTS);
            length--;
        end
        if (length > 0 && high % 2 == 0) begin
            tail = pairs(state, high / 2, high / 2) & ~odd;
            high = wrap(high - 1, SLOTS);
            length--;
        end
        if (length > 0)
            body = pairs(state, low / 2, high / 2);
        return head | body | tail;
    endfunction

    // Next slot within first to last
    function automatic logic entering(input logic [9:0] state, input logic odd, input int first,
                                      input int last);
        return during(state, odd, first - 1, last - 1);
    endfunction

    // Next slot in the set, exact at every edge, for the gate enables
    function automatic logic entering_set(input logic [9:0] state, input logic odd,
                                          input logic [SLOTS-1:0] slots);
        logic result = 1'b0;
        int   last;
        for (int s = 0; s < SLOTS; s++)
            if (slots[s] && !slots[wrap(s - 1, SLOTS)]) begin
                last = s;
                for (int k = 1; k < 10; k++)
                    if (last == s + k - 1 && slots[wrap(s + k, SLOTS)])
                        last = s + k;
                result = result | entering(state, odd, s, last);
            end
        return result;
    endfunction

    // Next edge of a group is the edge that starts slot target. The answer is
    // exact only in the slots before the group's own edges, because the
    // group's registers load nothing at other edges. The parity enters only
    // where both slots of a pair lead to an edge of the group, which keeps it
    // and its load off most of these terms.
    function automatic logic group_edge(input logic [9:0] state, input logic odd, input int target,
                                        input logic [SLOTS-1:0] edges);
        int   previous, partner;
        logic term;
        previous = wrap(target - 1, SLOTS);
        partner  = previous ^ 1;
        term     = pairs(state, previous / 2, previous / 2);
        if (edges[wrap(partner + 1, SLOTS)])
            term = term & (previous % 2 == 1 ? odd : ~odd);
        return term;
    endfunction

    // ==========================================================================
    // Reset and slot counter
    // ==========================================================================
    // RST_N is asserted at once and released through two registers on the
    // reset clock, which runs only until the release. The counter leaves reset
    // one edge ahead of the controls and waits in slot 18, so the edge that
    // releases the controls takes it to slot 19 and the next one starts slot
    // 0, where every control register loads its slot 0 level.

    bedsa_clock_gate reset_gate (
        .clk    (clk),
        .enable (~released),
        .gated  (reset_clock)
    );

    always_ff @(posedge reset_clock or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign counting = reset_sync[0];
    assign released = reset_sync[1];

    // Slot s is pair s / 2 and parity s % 2, all on the ungated clock, so that
    // the count reaches the gate enables within the period at the slow corner.
    // The pair count moves at the edges that end odd slots.
    always_ff @(posedge clk or negedge counting)
        if (!counting) begin
            parity <= 1'b0;
            pair   <= 5'b10000;
        end else begin
            parity <= ~parity;
            if (parity)
                pair <= {pair[3:0], ~pair[4]};
        end

    // Pair decode
    // Each pair is its own wire, kept through synthesis, so that the Johnson
    // bits drive four gates each and the gate enables stay short.
    for (genvar p = 0; p < 10; p++) begin : decode
        assign pair_is[p] = five(pair, p) & five(pair, p - 4);
    end

    // ==========================================================================
    // Gated clocks
    // ==========================================================================
    // A gate opens for the edges that start the slots it serves. The control
    // groups see every edge where one of their controls can change, the
    // capture registers their own edge, the output registers the edges of
    // DOUT and DVALID once the blanking is over, and the house registers the
    // gain edge and every edge before the release.

    bedsa_clock_gate sampling_gate (
        .clk    (clk),
        .enable (entering_set(pair_is, parity, SAMPLING_EDGES)),
        .gated  (sampling_clock)
    );

    bedsa_clock_gate holding_gate (
        .clk    (clk),
        .enable (entering_set(pair_is, parity, HOLDING_EDGES)),
        .gated  (holding_clock)
    );

    bedsa_clock_gate comparator_gate (
        .clk    (clk),
        .enable (entering_set(pair_is, parity, COMPARATOR_EDGES)),
        .gated  (comparator_clock)
    );

    bedsa_clock_gate coarse_gate (
        .clk    (clk),
        .enable (entering(pair_is, parity, COARSE_CAPTURE, COARSE_CAPTURE)),
        .gated  (coarse_clock)
    );

    bedsa_clock_gate fine_gate (
        .clk    (clk),
        .enable (entering(pair_is, parity, FINE_CAPTURE, FINE_CAPTURE)),
        .gated  (fine_clock)
    );

    bedsa_clock_gate output_gate (
        .clk    (clk),
        .enable (ready & entering_set(pair_is, parity, OUTPUT_EDGES)),
        .gated  (output_clock)
    );

    bedsa_clock_gate house_gate (
        .clk    (clk),
        .enable (~released | entering(pair_is, parity, GAIN_SLOT, GAIN_SLOT)),
        .gated  (house_clock)
    );

    // ==========================================================================
    // Gain and blanking
    // ==========================================================================
    // GAIN is taken at the edge that starts slot 18, and at every edge in reset
    // up to the first one after RST_N rises. The controls read it first at slot
    // 0, so a metastable register has two periods to settle. The first BLANK
    // results after reset are dropped while the boosted lines, the offset
    // storage and the common-mode loop settle from reset.

    always_ff @(posedge house_clock)
        if (!counting || released) begin
            gain2 <= gain[1] | gain[0];
            gain4 <= gain[1];
        end

    always_ff @(posedge house_clock or negedge released)
        if (!released) begin
            blank_count <= '0;
            ready       <= 1'b0;
        end else if (!ready) begin
            blank_count <= blank_count + 3'd1;
            ready       <= blank_count == 3'(BLANK - 1);
        end

    // ==========================================================================
    // Phase controls
    // ==========================================================================
    // Every control and the strobe is a register, so all of them move on a
    // clock-to-Q edge. Each group has its own gate, and each register loads
    // its level for the next edge of its group, chosen from the slot count.

    // Residue DAC code
    // The set-reset latches hold the coarse decision from about 1.9 ns after
    // the coarse strobe until the fine strobe, so the DAC registers count the
    // latch outputs themselves at slot 12, with three periods. Counting the
    // bits captured at slot 11 would leave one period for the capture, the
    // adders and the set-up.
    assign low_sum  = 2'(q[2]) + 2'(q[4]) + 2'(q[6]);
    assign high_sum = 2'(q[10]) + 2'(q[12]) + 2'(q[14]);
    assign decided  = 3'(low_sum) + 3'(high_sum);

    // Sampling group: edges 0, 3, 4 and 12
    assign sampling_to_0_early = group_edge(pair_is, parity, 0, SAMPLING_EDGES);
    assign sampling_to_3_early = group_edge(pair_is, parity, 3, SAMPLING_EDGES);
    assign sampling_to_4_early = group_edge(pair_is, parity, 4, SAMPLING_EDGES);

    // Hold delay
    // The count is clocked ahead of the control registers, so at the fast
    // corner a new count could reach their inputs at the very edge that
    // loads them. Each edge decode passes one delay cell, placed here rather
    // than by the flow, whose hold repair would share the decode with the
    // gate enables.
    bedsa_hold_delay sampling_0_delay (.early(sampling_to_0_early), .late(sampling_to_0));
    bedsa_hold_delay sampling_3_delay (.early(sampling_to_3_early), .late(sampling_to_3));
    bedsa_hold_delay sampling_4_delay (.early(sampling_to_4_early), .late(sampling_to_4));

    assign phase1 = sampling_to_0 | sampling_to_3;

    assign next_controls[P1E]    = sampling_to_0;
    assign next_controls[P1]     = phase1;
    assign next_controls[IN_A]   = phase1;
    assign next_controls[IN_2]   = phase1 & gain2;
    assign next_controls[IN_4]   = phase1 & gain4;
    assign next_controls[VCM_A]  = sampling_to_4;
    assign next_controls[VCM_2]  = sampling_to_4 | (phase1 & ~gain2);
    assign next_controls[VCM_4]  = sampling_to_4 | (phase1 & ~gain4);

    // Holding group: edges 0 and 12, with all seven DAC lines
    assign holding_phase3_early = group_edge(pair_is, parity, 12, HOLDING_EDGES);

    bedsa_hold_delay holding_delay (.early(holding_phase3_early), .late(holding_phase3));

    assign next_controls[TS_2]   = gain2 | holding_phase3;
    assign next_controls[TS_4]   = gain4 | holding_phase3;
    assign next_controls[TH_2]   = ~gain2 & ~holding_phase3;
    assign next_controls[TH_4]   = ~gain4 & ~holding_phase3;
    assign next_controls[D4H]    = holding_phase3 & decided[2];
    assign next_controls[D4L]    = holding_phase3 & ~decided[2];
    assign next_controls[D2H]    = holding_phase3 & decided[1];
    assign next_controls[D2L]    = holding_phase3 & ~decided[1];
    assign next_controls[D1H]    = holding_phase3 & decided[0];
    assign next_controls[D1L]    = holding_phase3 & ~decided[0];
    assign next_controls[D1B]    = holding_phase3;

    // Comparator group: edges 0, 1, 4, 9, 10 and 12
    assign comparator_to_0_early  = group_edge(pair_is, parity, 0, COMPARATOR_EDGES);
    assign comparator_to_1_early  = group_edge(pair_is, parity, 1, COMPARATOR_EDGES);
    assign comparator_to_4_early  = group_edge(pair_is, parity, 4, COMPARATOR_EDGES);
    assign comparator_to_9_early  = group_edge(pair_is, parity, 9, COMPARATOR_EDGES);
    assign comparator_to_10_early = group_edge(pair_is, parity, 10, COMPARATOR_EDGES);
    assign comparator_to_12_early = group_edge(pair_is, parity, 12, COMPARATOR_EDGES);

    bedsa_hold_delay comparator_0_delay (.early(comparator_to_0_early), .late(comparator_to_0));
    bedsa_hold_delay comparator_1_delay (.early(comparator_to_1_early), .late(comparator_to_1));
    bedsa_hold_delay comparator_4_delay (.early(comparator_to_4_early), .late(comparator_to_4));
    bedsa_hold_delay comparator_9_delay (.early(comparator_to_9_early), .late(comparator_to_9));
    bedsa_hold_delay comparator_10_delay (.early(comparator_to_10_early), .late(comparator_to_10));
    bedsa_hold_delay comparator_12_delay (.early(comparator_to_12_early), .late(comparator_to_12));

    assign next_controls[TRK]    = comparator_to_4 | comparator_to_12;
    assign next_controls[AZC]    = comparator_to_1;
    assign next_controls[AZF]    = comparator_to_10;
    assign next_controls[AZ]     = comparator_to_1 | comparator_to_10;
    assign next_controls[STROBE] = comparator_to_0 | comparator_to_9;

    genvar k;
    for (k = 0; k < 24; k++) begin : control
        bedsa_control_register #(.RESET_LEVEL(RESET_CONTROLS[k])) register (
            .clk     (k < P1E + 8 ? sampling_clock : k < TRK ? holding_clock : comparator_clock),
            .reset_n (released),
            .d       (next_controls[k]),
            .q       (control_levels[k])
        );
    end

    assign c = control_levels;

    // ==========================================================================
    // Comparator capture
    // ==========================================================================
    // Only registers sit between the latches and these edges, because the
    // strobe-to-capture window of 2 ns holds the drivers, the latch decision and
    // the bridge. No reset is needed, because no code reaches DOUT before the
    // blanking after reset has passed.

    always_ff @(posedge coarse_clock)
        coarse_bits <= {q[14], q[12], q[10], q[6], q[4], q[2]};

    always_ff @(posedge fine_clock)
        fine_bits <= q;

    // ==========================================================================
    // Output code
    // ==========================================================================
    // The output clock runs at the edges that start slots 5 and 6 once the
    // blanking is over. The code stands still between them, so DOUT loads it at
    // both, and DVALID is high for slot 5 alone. The fine count and the add-one
    // have the three periods from the fine capture, a multicycle path in the
    // flow's constraints.

    always_ff @(posedge output_clock or negedge released)
        if (!released) begin
            dout   <= 6'd0;
            dvalid <= 1'b0;
        end else begin
            dout   <= code;
            dvalid <= ~dvalid;
        end

endmodule

// ==============================================================================
// Control register
// ==============================================================================
// The PDK has no flip-flop that sets, so a control that is high in reset is
// stored inverted in a resettable flip-flop and taken from its Q_N. At the
// slow corner Q_N matches the Q of the other controls within about 30 ps,
// where an inverter after Q would add about 70 ps to those nine outputs.

module bedsa_control_register #(
    parameter logic RESET_LEVEL = 1'b0
) (
    input  logic clk,
    input  logic reset_n,
    input  logic d,
    output logic q
);

`ifdef SYNTHESIS
    if (RESET_LEVEL) begin : inverted
        sg13g2_dfrbp_1 register_cell (
            .CLK     (clk),
            .RESET_B (reset_n),
            .D       (~d),
            .Q       (),
            .Q_N     (q)
        );
    end else begin : direct
        always_ff @(posedge clk or negedge reset_n)
            if (!reset_n)
                q <= 1'b0;
            else
                q <= d;
    end
`else
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            q <= RESET_LEVEL;
        else
            q <= d;
`endif

endmodule

// ==============================================================================
// Hold delay
// ==============================================================================
// Synthesis places the PDK's smallest delay cell, kept by the flow's
// dont-touch list. Simulation passes the level straight through.

module bedsa_hold_delay (
    input  logic early,
    output logic late
);

`ifdef SYNTHESIS
    sg13g2_dlygate4sd1_1 delay_cell (
        .A (early),
        .X (late)
    );
`else
    assign late = early;
`endif

endmodule

// ==============================================================================
// Clock gate
// ==============================================================================
// Synthesis places the PDK's latch-based gate. Simulation uses a latch that is
// open while the clock is low, and an AND.

module bedsa_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate_cell (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic open;

    always_latch
        if (!clk)
            open <= enable;

    assign gated = clk & open;
`endif

endmodule
