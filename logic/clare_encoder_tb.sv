`timescale 1ns/1ps

// Self-checking bench of clare_encoder against the table of logic/encoder_table.py
module clare_encoder_tb;

    localparam time PERIOD = 20ns;
    localparam int WATCHDOG_CYCLES = 4000;
    localparam int INPUTS = 128;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       capture = 1'b0;
    logic       test_en = 1'b0;
    logic [6:0] t = 7'd0;
    logic [2:0] code;
    logic       tdo;

    // t[6:0], code[2:0], tdo after capture and six shifts
    logic [16:0] expected [INPUTS];
    bit          checked [INPUTS];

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

    // Every comparison here is of the encoder's outputs.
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

    // tdo after capture and six shifts, with code held throughout and a pause
    // with test_en low after the third shift
    task automatic shift_out(input logic [6:0] pattern, input logic [6:0] bits, input logic [2:0] held);
        expect_true(tdo === bits[6],
                    $sformatf("t %b, tdo %b after capture, expected %b", pattern, tdo, bits[6]));
        test_en = 1'b1;
        for (int k = 5; k >= 0; k--) begin
            @(negedge clk);
            expect_true(tdo === bits[k],
                        $sformatf("t %b, tdo %b after %0d shifts, expected %b", pattern, tdo, 6 - k, bits[k]));
            expect_true(code === held,
                        $sformatf("t %b, code %0d after %0d shifts, expected it held at %0d", pattern, code, 6 - k, held));
            if (k == 3) begin
                test_en = 1'b0;
                @(negedge clk);
                expect_true(tdo === bits[k],
                            $sformatf("t %b, tdo %b moved with test_en low, expected %b", pattern, tdo, bits[k]));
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
        string table_file;
        int inputs;

        // Table
        // A missing or short file leaves unknown entries, which stop the bench.
        if (!$value$plusargs("table=%s", table_file)) $fatal(1, "no +table=FILE given");
        for (int value = 0; value < INPUTS; value++) expected[value] = 'x;
        $readmemb(table_file, expected);
        for (int value = 0; value < INPUTS; value++) begin
            if ($isunknown(expected[value]) || expected[value][16:10] != 7'(value))
                $fatal(1, "%s: line for t %b is missing or out of order", table_file, 7'(value));
        end

        // Reset
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Every input
        for (int value = 0; value < INPUTS; value++) begin
            load(7'(value), 1'b0);
            expect_true(code === expected[value][9:7],
                        $sformatf("t %b, code %b, expected %b", 7'(value), code, expected[value][9:7]));
            shift_out(7'(value), expected[value][6:0], expected[value][9:7]);
            checked[value] = 1'b1;
        end

        // capture wins over shift
        load(7'b0111111, 1'b0);
        load(7'b0000111, 1'b1);
        test_en = 1'b0;
        expect_true(code === expected[7][9:7],
                    $sformatf("capture and test_en both high, code %0d, expected %0d loaded", code, expected[7][9:7]));
        shift_out(7'b0000111, expected[7][6:0], expected[7][9:7]);

        inputs = 0;
        foreach (checked[value]) inputs += checked[value];
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("inputs = %0d", inputs);
        $finish(0);
    end

endmodule
