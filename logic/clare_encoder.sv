`timescale 1ns/1ps

// Turns the seven comparator decisions into the 3-bit tissue code. A majority
// of each bit and its two neighbours removes single bubbles, and the code is
// the number of corrected decisions that are high: the level of a clean
// thermometer, and a code inside the range of the decisions where two or more
// bubbles survive the vote. On capture the code register takes the code and
// the shift register takes the raw decisions, which test_en then shifts out
// on tdo, comparator 7 first.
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

    // Level
    // A Gray decode of a thermometer that keeps two bubbles after the vote can
    // read far from every decision (1100111 would read 0), so we count instead.
    logic [2:0] level;

    always_comb begin
        level = 3'd0;
        for (int k = 0; k < 7; k++) begin
            level = level + 3'(corrected[k]);
        end
    end

    // Code and shift registers
    logic [6:0] shift;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 3'd0;
            shift <= 7'd0;
        end else if (capture) begin
            code  <= level;
            shift <= t;
        end else if (test_en) begin
            shift <= {shift[5:0], 1'b0};
        end
    end

    assign tdo = shift[6];

endmodule
