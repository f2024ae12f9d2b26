// ==============================================================================
// logic_tb.sv   Sequencer and encoder against a reference model
// ==============================================================================

`timescale 1ns/1ps

module logic_tb;

    localparam int SLOTS         = 20;
    localparam int BLANK         = 8;
    localparam int SWEEP         = 7 * 16;
    localparam int RANDOM        = 400;
    localparam int RESETS        = 12;
    localparam int REPORT_LIMIT  = 20;

    localparam logic [23:0] RESET_CONTROLS = 24'h50_0CE3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  gain = 2'b10;
    logic [15:1] q = '0;
    logic [30:0] out;

    bedsa_logic dut (
        .in  ({q, gain, rst_n, clk}),
        .out (out)
    );

    always #0.5 clk = ~clk;

    // ==========================================================================
    // Reference model
    // ==========================================================================
    // Slot s of a conversion starts at a rising edge. Phi1 is slots 0 to 3,
    // Phi2 4 to 11 and Phi3 12 to 19. Slot 0 of the first conversion starts at
    // the third rising edge after RST_N rises, and the gain of a conversion is
    // GAIN at the edge that starts slot 18 before it.

    int         slot = SLOTS - 1;
    int         gain_setting = 1;
    int         coarse_level = 0;
    int         fine_level = 0;
    int         results = 0;
    logic [5:0] expected_dout = '0;
    logic       expected_dvalid = 1'b0;
    logic       held = 1'b1;
    int         release_edges = 0;
    logic [1:0] gain_before = 2'b00;
    logic [1:0] gain_last = 2'b00;

    function automatic int ones(input logic [15:0] bits);
        int total = 0;
        for (int j = 0; j < 16; j++)
            total += bits[j];
        return total;
    endfunction

    function automatic int gain_of(input logic [1:0] pins);
        return pins == 2'b00 ? 1 : pins == 2'b01 ? 2 : 4;
    endfunction

    function automatic logic [23:0] controls(input int s, input int g, input int n);
        logic [23:0] word = '0;
        logic phi1 = s <= 3;
        logic phi2 = s >= 4 && s <= 11;
        logic phi3 = s >= 12;
        logic [2:0] code = n[2:0];

        // MDAC sampling and reset
        word[0]  = s <= 2;
        word[1]  = phi1;
        word[2]  = phi1;
        word[3]  = phi1 && g >= 2;
        word[4]  = phi1 && g == 4;

        // Bottom plates to VCM, units that do not sample stay there
        word[5]  = phi2;
        word[6]  = phi2 || (phi1 && g < 2);
        word[7]  = phi2 || (phi1 && g < 4);

        // Top plates to the summing node or held at V03
        word[8]  = g >= 2 || phi3;
        word[9]  = g == 4 || phi3;
        word[10] = !(g >= 2 || phi3);
        word[11] = !(g == 4 || phi3);

        // Residue DAC
        word[12] = phi3 && code[2];
        word[13] = phi3 && !code[2];
        word[14] = phi3 && code[1];
        word[15] = phi3 && !code[1];
        word[16] = phi3 && code[0];
        word[17] = phi3 && !code[0];
        word[18] = phi3;

        // Comparators
        word[19] = (s >= 4 && s <= 8) || phi3;
        word[20] = s >= 1 && s <= 3;
        word[21] = s == 10 || s == 11;
        word[22] = (s >= 1 && s <= 3) || s == 10 || s == 11;
        word[23] = s == 9 || s == 0;
        return word;
    endfunction

    function automatic logic [30:0] expected();
        if (held)
            return {1'b0, 6'd0, RESET_CONTROLS};
        return {expected_dvalid, expected_dout, controls(slot, gain_setting, coarse_level)};
    endfunction

    // The reset word stands until the first edge after the release
    always @(negedge rst_n) begin
        held            = 1'b1;
        release_edges   = 0;
        slot            = SLOTS - 1;
        gain_setting    = 1;
        coarse_level    = 0;
        fine_level      = 0;
        results         = 0;
        expected_dout   = '0;
        expected_dvalid = 1'b0;
    end

    always @(posedge clk) begin
        if (rst_n && release_edges < 2) begin
            release_edges++;
        end else if (rst_n) begin
            held = 1'b0;
            slot = (slot + 1) % SLOTS;
            if (slot == 0)
                gain_setting = gain_of(gain_before);
            if (slot == 11)
                coarse_level = ones({10'd0, q[14], q[12], q[10], q[6], q[4], q[2]});
            if (slot == 2)
                fine_level = ones({1'b0, q});
            expected_dvalid = 1'b0;
            if (slot == 5) begin
                if (results == BLANK) begin
                    expected_dout   = 6'(8 * coarse_level + fine_level);
                    expected_dvalid = 1'b1;
                end else begin
                    results++;
                end
            end
        end
        gain_before = gain_last;
        gain_last   = gain;
    end

    // ==========================================================================
    // Comparison
    // ==========================================================================

    int failures = 0;
    int checks = 0;
    bit seen_code[64];
    bit seen_pair[7][16];

    task automatic compare(input string when);
        logic [30:0] want = expected();
        checks++;
        if (out !== want) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("mismatch %s at %.2f ns, slot %0d gain %0d: out %b, model %b",
                         when, $realtime, slot, gain_setting, out, want);
        end
    endtask

    always @(negedge clk) begin
        compare("after the edge");
        if (rst_n && expected_dvalid && out === expected()) begin
            seen_code[expected_dout] = 1'b1;
            seen_pair[coarse_level][fine_level] = 1'b1;
        end
    end

    // ==========================================================================
    // Comparator latches
    // ==========================================================================
    // The latches answer the strobe that the logic sends. Their outputs are
    // unknown from 0.1 ns after the strobe until the decision, 1.05 to 1.45 ns
    // after it, and then hold until the next strobe, so a capture one edge early
    // or late reads X or the wrong decision.

    int coarse_target = 0;
    int fine_target = 0;
    int bubbles = 0;
    int decisions = 0;

    function automatic logic [15:1] thermometer(input int level, input int width);
        logic [15:1] bits = '0;
        for (int j = 1; j <= width; j++)
            bits[j] = j <= level;
        return bits;
    endfunction

    // Up to two bits flipped next to the transition, so that the ones count moves
    // by one at most for each
    function automatic logic [15:1] with_bubbles(input logic [15:1] bits, input int level,
                                                 input int width, input int count);
        for (int k = 0; k < count; k++) begin
            int place = level + $urandom_range(0, 3) - 1;
            if (place >= 1 && place <= width)
                bits[place] = ~bits[place];
        end
        return bits;
    endfunction

    function automatic logic [15:1] coarse_pattern(input logic [6:1] bits);
        logic [15:1] word = 15'($urandom());
        {word[14], word[12], word[10], word[6], word[4], word[2]} = bits;
        return word;
    endfunction

    real         decision;
    logic [15:1] word;
    logic [6:1]  coarse_word;

    always @(posedge out[23]) begin
        decision = 1.05 + 0.4 * ($urandom_range(0, 1000) / 1000.0);
        if (slot == 9) begin
            coarse_word = thermometer(coarse_target, 6);
            if (bubbles > 0)
                coarse_word = with_bubbles({9'd0, coarse_word}, coarse_target, 6, bubbles);
            word = coarse_pattern(coarse_word);
        end else begin
            word = thermometer(fine_target, 15);
            if (bubbles > 0)
                word = with_bubbles(word, fine_target, 15, bubbles);
        end
        #0.1 q = 'x;
        #(decision - 0.1) q = word;
        decisions++;
    end

    // ==========================================================================
    // Stimulus
    // ==========================================================================

    int gain_changes[SLOTS];
    int resets_done = 0;

    // Sets the levels for the conversion that starts at the next slot 0
    task automatic next_levels(input int index);
        if (index < SWEEP) begin
            coarse_target = index / 16;
            fine_target   = index % 16;
            bubbles       = 0;
        end else begin
            coarse_target = $urandom_range(0, 6);
            fine_target   = $urandom_range(0, 15);
            bubbles       = $urandom_range(0, 9) < 3 ? $urandom_range(1, 2) : 0;
        end
    endtask

    // The model moves at the edge too, so its slot is read just after
    task automatic wait_slot(input int target);
        do begin
            @(posedge clk);
            #0.01;
        end while (slot != target);
    endtask

    // Reset asserted and released between edges
    task automatic reset_pulse(input real low_ns);
        #0.27 rst_n = 1'b0;
        #0.05 compare("at reset");
        #(low_ns) rst_n = 1'b1;
        resets_done++;
    endtask

    initial begin
        next_levels(0);

        #3.2 rst_n = 1'b1;

        // Level sweep at gain 4 once the blanking has passed, then random levels
        // and bubbles with the gain moved once in every conversion, at a slot
        // that steps through all 20
        repeat (BLANK + 1) wait_slot(SLOTS - 1);
        for (int index = 0; index < SWEEP + RANDOM; index++) begin
            wait_slot(SLOTS - 1);
            next_levels(index);
            if (index >= SWEEP) begin
                wait_slot(index % SLOTS);
                #0.3 gain = 2'($urandom_range(0, 3));
                gain_changes[index % SLOTS]++;
            end
        end

        // Reset in mid-conversion at a spread of slots, then a clean run through
        // the blanking to valid codes
        for (int k = 0; k < RESETS; k++) begin
            repeat ($urandom_range(0, SLOTS - 1)) @(posedge clk);
            reset_pulse(0.4 + k * 0.7);
            repeat ((BLANK + 2) * SLOTS + $urandom_range(0, SLOTS - 1)) @(posedge clk);
        end

        // Coverage
        for (int n = 0; n <= 6; n++)
            for (int f = 0; f <= 15; f++)
                if (!seen_pair[n][f]) begin
                    failures++;
                    $display("coarse %0d with fine %0d never given with DVALID", n, f);
                end
        for (int code = 0; code < 64; code++)
            if (!seen_code[code]) begin
                failures++;
                $display("code %0d never given with DVALID", code);
            end
        for (int s = 0; s < SLOTS; s++)
            if (gain_changes[s] == 0) begin
                failures++;
                $display("no gain change in slot %0d", s);
            end
        if (resets_done != RESETS) begin
            failures++;
            $display("%0d resets of %0d", resets_done, RESETS);
        end

        $display("checks = %0d", checks);
        $display("decisions = %0d", decisions);
        $display("failures = %0d", failures);
        $display("logic_tb done");
        $finish(0);
    end

endmodule
