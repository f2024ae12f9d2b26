// ==============================================================================
// bedsa_encoder.sv   Thermometer counts and add-one output code
// ==============================================================================

`timescale 1ns/1ps

module bedsa_encoder (
    input  logic [6:1]  coarse_bits,
    input  logic [15:1] fine_bits,
    output logic [2:0]  coarse_count,
    output logic [3:0]  fine_count,
    output logic [5:0]  code
);

    logic [2:0] group_count [3];
    logic [2:0] coarse_next;

    // Ones counts, so a bubble moves the code by one at most
    always_comb begin
        coarse_count = 3'd0;
        for (int j = 1; j <= 6; j++)
            coarse_count = coarse_count + {2'b00, coarse_bits[j]};
    end

    // Fine count in three groups of five, which keeps the adder tree shallow
    always_comb begin
        for (int group = 0; group < 3; group++) begin
            group_count[group] = 3'd0;
            for (int j = 1; j <= 5; j++)
                group_count[group] = group_count[group] + {2'b00, fine_bits[5 * group + j]};
        end
    end

    assign fine_count = {1'b0, group_count[0]} + {1'b0, group_count[1]} + {1'b0, group_count[2]};

    // Add-one correction, 8N + F, with N + 1 formed beside the fine count
    assign coarse_next = coarse_count + 3'd1;
    assign code        = {fine_count[3] ? coarse_next : coarse_count, fine_count[2:0]};

endmodule
