`timescale 1ns/1ps

// Turns the seven comparator decisions into the 3-bit tissue code. A majority
// of each bit and its two neighbours removes single bubbles, and the corrected
// thermometer is decoded through Gray to binary. On capture the code register
// takes the binary code and the shift register takes the raw decisions, which
// test_en then shifts out on tdo, comparator 7 first.
module clare_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       capture,
    input  logic       test_en,
    input  logic [6:0] t,
    output logic [2:0] code,
    output logic       tdo
);

    // Bubble correction
    // The ends are padded with 1 below comparator 1 and 0 above comparator 7.
    logic [8:0] padded;
    logic [6:0] corrected;

    assign padded = {1'b0, t, 1'b1};

    always_comb begin
        for (int k = 0; k < 7; k++) begin
            corrected[k] = (padded[k] & padded[k + 1])
                         | (padded[k + 1] & padded[k + 2])
                         | (padded[k] & padded[k + 2]);
        end
    end

    // Thermometer to Gray to binary
    logic [2:0] gray;
    logic [2:0] binary;

    assign gray[2] = corrected[3];
    assign gray[1] = corrected[1] & ~corrected[5];
    assign gray[0] = (corrected[0] & ~corrected[2]) | (corrected[4] & ~corrected[6]);

    assign binary[2] = gray[2];
    assign binary[1] = binary[2] ^ gray[1];
    assign binary[0] = binary[1] ^ gray[0];

    // Code and shift registers
    logic [6:0] shift;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 3'd0;
            shift <= 7'd0;
        end else if (capture) begin
            code  <= binary;
            shift <= t;
        end else if (test_en) begin
            shift <= {shift[5:0], 1'b0};
        end
    end

    assign tdo = shift[6];

endmodule
