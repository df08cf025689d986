// Tomlux model photo-response bench

`timescale 1ns / 1ps

module photo_response_tb #(
    parameter real    VDDA_V       = 1.8,
    parameter real    FIRST_ROW_NS = 5075.0,
    parameter real    ROW_NS       = 5000.0,
    parameter real    WINDOW_NS    = 500.0,
    parameter real    DARK_A       = 0.5e-12,
    parameter real    DARK_C       = 0.5e-15,
    parameter real    STEP_C       = 0.5e-15,
    parameter integer READS        = 13
);

    localparam real CYCLE_NS = 50.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake, settle, boost, share, tx, shs, shr, hold, rst_end;
    logic [0:0] sel, rst;
    real photo [0:31];
    real out;

    // Drop the landing shares so that the reads keep the transistor deck's timing
    sequencer #(.ROWS(1), .FRAME_CYCLES(100), .LAND_SHARES(0)) controls (
        .clk, .rst_n, .wake, .settle, .boost, .share, .tx, .shs, .shr, .hold, .rst_end, .sel, .rst
    );

    tomlux_column column (
        .vdda(VDDA_V), .vddd(VDDA_V), .vss(0.0), .ibias(5.0e-6),
        .wake, .settle, .boost, .share, .tx, .shs, .shr, .hold, .rst_end,
        .sel_in({31'b0, sel}), .rst_in({31'b0, rst}),
        .pd(photo), .out
    );

    // Run the 20 MHz clock, pulse reset low from 1 ns to 41 ns, as the playback does
    always #25 clk = ~clk;
    initial begin
        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
    end

    // Land each read's charge in cycles 88 to 98 of the row before it
    initial begin
        for (int row = 0; row < 32; row++) photo[row] = DARK_A;
        for (int read = 0; read < READS; read++) begin
            #(FIRST_ROW_NS + read * ROW_NS + 88.0 * CYCLE_NS + 0.5 - $realtime);
            photo[0] = DARK_A + (DARK_C + read * STEP_C) / (WINDOW_NS * 1.0e-9);
            #(WINDOW_NS);
            photo[0] = DARK_A;
        end
    end

    // Print OUT at cycle 90 of every read
    initial begin
        for (int read = 0; read < READS; read++) begin
            #(FIRST_ROW_NS + (read + 1) * ROW_NS + 90.0 * CYCLE_NS - $realtime);
            $display("read %0d %.9e %.9e", read, DARK_C + read * STEP_C, out);
        end
        $finish;
    end
endmodule
