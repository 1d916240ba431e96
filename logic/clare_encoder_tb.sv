`timescale 1ns/1ps

// Self-checking bench of clare_encoder against a thermometer reference model
module clare_encoder_tb;

    localparam time PERIOD = 20ns;
    localparam int WATCHDOG_CYCLES = 2000;
    localparam logic [20:0] SHIFT_PATTERNS = {7'b1100101, 7'b0011010, 7'b1001110};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       capture = 1'b0;
    logic       test_en = 1'b0;
    logic [6:0] t = 7'd0;
    logic [2:0] code;
    logic       tdo;

    int failures = 0;
    int checks = 0;

    clare_encoder dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .capture (capture),
        .test_en (test_en),
        .t       (t),
        .code    (code),
        .tdo     (tdo)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    // Each decision takes the value held by at least two of itself and its
    // neighbours, with a 1 below comparator 1 and a 0 above comparator 7.
    function automatic logic [6:0] vote(input logic [6:0] raw);
        logic [8:0] padded;
        logic [6:0] voted;
        int sum;
        padded = {1'b0, raw, 1'b1};
        for (int k = 0; k < 7; k++) begin
            sum = 0;
            for (int j = k; j <= k + 2; j++) sum += padded[j];
            voted[k] = (sum >= 2);
        end
        return voted;
    endfunction

    function automatic int ones(input logic [6:0] bits);
        int count = 0;
        for (int k = 0; k < 7; k++) count += bits[k];
        return count;
    endfunction

    function automatic logic [6:0] thermometer(input int level);
        logic [6:0] bits;
        for (int k = 0; k < 7; k++) bits[k] = (k < level);
        return bits;
    endfunction

    function automatic bit is_thermometer(input logic [6:0] bits);
        return bits == thermometer(ones(bits));
    endfunction

    // Checking
    task automatic expect_true(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("mismatch: %s", what);
        end
    endtask

    // Drive on the falling edge, so every output below is read half a period
    // after the rising edge that made it.
    task automatic load(input logic [6:0] pattern, input logic shift_too);
        @(negedge clk);
        t = pattern;
        capture = 1'b1;
        test_en = shift_too;
        @(negedge clk);
        capture = 1'b0;
    endtask

    task automatic shift_out(input logic [6:0] pattern, input logic [2:0] held);
        expect_true(tdo === pattern[6],
                    $sformatf("t %b, tdo %b after capture, expected comparator 7 (%b)", pattern, tdo, pattern[6]));
        test_en = 1'b1;
        for (int k = 5; k >= 0; k--) begin
            @(negedge clk);
            expect_true(tdo === pattern[k],
                        $sformatf("t %b, tdo %b after %0d shifts, expected comparator %0d (%b)",
                                  pattern, tdo, 6 - k, k + 1, pattern[k]));
            expect_true(code === held,
                        $sformatf("t %b, code %0d after %0d shifts, expected it held at %0d", pattern, code, 6 - k, held));

            // a pause in the middle: test_en low must hold the register
            if (k == 3) begin
                test_en = 1'b0;
                @(negedge clk);
                expect_true(tdo === pattern[k],
                            $sformatf("t %b, tdo %b moved with test_en low, expected %b", pattern, tdo, pattern[k]));
                test_en = 1'b1;
            end
        end
        test_en = 1'b0;
    endtask

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $fatal(1, "encoder bench still running after %0d clock cycles", WATCHDOG_CYCLES);
    end

    initial begin
        logic [6:0] voted;
        logic [2:0] captured;
        int distance;
        int unvoted;

        unvoted = 0;

        // Reference model, known answers
        expect_true(vote(7'b1110111) == 7'b1111111, "reference vote leaves 1110111 other than 1111111");
        expect_true(vote(7'b0010111) == 7'b0001111, "reference vote leaves 0010111 other than 0001111");
        expect_true(vote(7'b0001000) == 7'b0000000, "reference vote leaves 0001000 other than 0000000");
        expect_true(vote(7'b0000001) == 7'b0000001, "reference vote drops comparator 1 alone");
        expect_true(vote(7'b1000000) == 7'b0000000, "reference vote keeps comparator 7 alone");
        expect_true(ones(7'b1010110) == 4, "reference counts other than 4 ones in 1010110");
        expect_true(is_thermometer(7'b0011111) && !is_thermometer(7'b0010111),
                    "reference takes 0010111 for a thermometer, or 0011111 for none");

        // Reset
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Every input
        for (int value = 0; value < 128; value++) begin
            load(7'(value), 1'b0);
            voted = vote(7'(value));

            if (is_thermometer(voted)) begin
                expect_true(code === 3'(ones(voted)),
                            $sformatf("t %b, code %0d, expected %0d", 7'(value), code, ones(voted)));
            end else begin
                unvoted++;
                expect_true(!$isunknown(code), $sformatf("t %b, code %b is unknown", 7'(value), code));
            end

            // single bubbles: within one of every clean code next to them
            for (int level = 0; level <= 7; level++) begin
                distance = ones(7'(value) ^ thermometer(level));
                if (distance == 1 && !is_thermometer(7'(value))) begin
                    expect_true(!$isunknown(code) && int'(code) >= level - 1 && int'(code) <= level + 1,
                                $sformatf("t %b, code %0d, more than one from clean code %0d", 7'(value), code, level));
                end
            end

            expect_true(tdo === value[6],
                        $sformatf("t %b, tdo %b after capture, expected comparator 7 (%b)", 7'(value), tdo, value[6]));
        end

        // Test-mode shift
        // None of these reads the same backwards, and each has neighbours that
        // differ, so a reversed order or a slip of one bit fails.
        for (int p = 0; p < 3; p++) begin
            load(SHIFT_PATTERNS[7 * p +: 7], 1'b0);
            captured = code;
            shift_out(SHIFT_PATTERNS[7 * p +: 7], captured);
        end

        // capture wins over shift
        load(thermometer(6), 1'b0);
        load(thermometer(3), 1'b1);
        test_en = 1'b0;
        expect_true(code === 3'd3, $sformatf("capture and test_en both high, code %0d, expected 3 loaded", code));
        shift_out(thermometer(3), 3'd3);

        // the vote leaves a bubble in 60 of the 128 inputs
        expect_true(unvoted == 60, $sformatf("reference leaves %0d inputs with a bubble after the vote, expected 60", unvoted));
        $display("%0d inputs keep a bubble after the vote and are only checked for a known code", unvoted);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

endmodule
