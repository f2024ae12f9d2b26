// ==============================================================================
// bedsa_encoder.sv   Thermometer counts and add-one output code
// ==============================================================================

`timescale 1ns/1ps

module bedsa_encoder (
    input  logic [15:1] q,
    input  logic [2:0]  coarse,
    input  logic [3:0]  fine,
    output logic [2:0]  coarse_count,
    output logic [3:0]  fine_count,
    output logic [5:0]  code
);

    // Coarse thermometer on the six coarse latches
    always_comb begin
        coarse_count = 3'd0;
        for (int j = 2; j <= 14; j += 2)
            if (j != 8)
                coarse_count = coarse_count + {2'b00, q[j]};
    end

    // Fine thermometer on all fifteen latches
    always_comb begin
        fine_count = 4'd0;
        for (int j = 1; j <= 15; j++)
            fine_count = fine_count + {3'b000, q[j]};
    end

    // Add-one correction, 8N + F
    assign code = {coarse + {2'b00, fine[3]}, fine[2:0]};

endmodule
