`timescale 1ns/1ps

// Power-up of clare_encoder: every input unknown while rst_n is low
module clare_encoder_reset_tb;

    localparam time PERIOD = 20ns;

    // Nothing is driven yet, as at power-up: every input starts unknown.
    logic       clk;
    logic       rst_n;
    logic       capture;
    logic       test_en;
    logic [6:0] t;
    logic [2:0] code;
    logic       tdo;

    int unknowns = 0;

    clare_encoder dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .capture (capture),
        .test_en (test_en),
        .t       (t),
        .code    (code),
        .tdo     (tdo)
    );

    task automatic sample(input string when);
        logic [3:0] outputs;
        outputs = {code, tdo};
        for (int k = 0; k < 4; k++) begin
            if ($isunknown(outputs[k])) unknowns++;
        end
        if ($isunknown(outputs)) $display("unknown output %s: code %b, tdo %b", when, code, tdo);
    endtask

    initial begin
        // Reset asserted
        // Sample before clk moves at all, so a reset that waits for a clock edge fails.
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 4) sample("as rst_n falls, clk unknown and still");

        // clk wanders through 0, 1 and unknown while rst_n holds
        repeat (4) begin
            #(PERIOD / 4) clk = 1'b0;
            #(PERIOD / 4) clk = 1'b1;
            #(PERIOD / 4) clk = 1'bx;
            #(PERIOD / 4) clk = 1'b1;
        end
        #(PERIOD / 4) sample("with rst_n low, after clk ran");
        clk = 1'bx;
        #(PERIOD) sample("with rst_n low, clk unknown");

        // Reset released with clk quiet
        rst_n = 1'b1;
        #(PERIOD / 4) sample("just after rst_n rose");
        #(10 * PERIOD) sample("ten periods after rst_n rose");

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
