// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int ROWS        = 32;
    localparam int ROW_CYCLES    = 100;
    localparam int SETTLE_CYCLES = 80 + 4 * 128 + 20;
    localparam int RUN_CYCLES    = SETTLE_CYCLES + 2 * ROW_CYCLES + 10;
    localparam int RESET_CYCLE   = SETTLE_CYCLES + 3 * ROW_CYCLES + 43;

    logic clk = 1'b0;
    logic rst_n;
    logic wake, settle, boost, share, tx, shs, shr, hold, rst_end;
    logic [ROWS-1:0] sel, rst;
    bit running = 1'b0;
    int unknown_outputs = 0;
    int checks = 0;

    sequencer dut (
        .clk, .rst_n, .wake, .settle, .boost, .share, .tx, .shs, .shr, .hold, .rst_end, .sel, .rst
    );

    // Count output bits that are X or Z
    task automatic check(input string when);
        logic [2*ROWS+8:0] outputs;
        int unknown;
        outputs = {wake, settle, boost, share, tx, shs, shr, hold, rst_end, sel, rst};
        unknown = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index])) unknown++;
        checks++;
        if (unknown > 0) $display("FAIL %0t %s: %0d outputs unknown (%b)", $realtime, when, unknown, outputs);
        unknown_outputs += unknown;
    endtask

    initial begin
        wait (running);
        forever #25 clk = ~clk;
    end

    // Check every cycle while the clock runs
    always @(negedge clk) check("running");

    initial begin
        // Assert reset at time zero from a process, because a declaration
        // initialiser gives the flops no negedge and they stay unknown
        rst_n = 1'b0;
        #1 check("first reset, no clock edge yet");
        #100 check("first reset held, no clock edge yet");

        // Release, then start the clock
        rst_n = 1'b1;
        #10 check("first release, no clock edge yet");
        #14 running = 1'b1;

        // Assert reset again in the middle of a row
        repeat (RESET_CYCLE) @(posedge clk);
        #7 if (wake !== 1'b1 || $countones(sel) != 1) $fatal(1, "the second reset is not inside a row");
        rst_n = 1'b0;
        #1 check("second reset in the middle of a row");
        repeat (3) @(posedge clk);
        #1 check("second reset held over clock edges");

        // Release between edges and run into the rows again
        #12 rst_n = 1'b1;
        #1 check("second release");
        repeat (RUN_CYCLES) @(posedge clk);
        #1 if (wake !== 1'b1 || $countones(sel) != 1) $fatal(1, "the rows do not run after the second release");

        $display("reset: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
