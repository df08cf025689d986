// Tomlux model frame bench

`timescale 1ns / 1ps

module frame_tb #(
    parameter real    VDDA_V  = 1.8,
    parameter real    DARK_A  = 0.5e-12,
    parameter real    TOP_A   = 6.0e-12,
    parameter integer FRAMES  = 3
);

    localparam real CYCLE_NS = 50.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake, settle, boost, share, tx, shs, shr, hold, rst_end;
    logic [31:0] sel, rst;
    real photo [0:31];
    real out;
    integer frame = 0;

    sequencer #(.ROWS(32), .FRAME_CYCLES(20000)) controls (
        .clk, .rst_n, .wake, .settle, .boost, .share, .tx, .shs, .shr, .hold, .rst_end, .sel, .rst
    );

    tomlux_column column (
        .vdda(VDDA_V), .vddd(VDDA_V), .vss(0.0), .ibias(5.0e-6),
        .wake, .settle, .boost, .share, .tx, .shs, .shr, .hold, .rst_end,
        .sel_in(sel), .rst_in(rst), .pd(photo), .out
    );

    // Give row r its own photocurrent, dark plus r/31 of the top
    initial begin
        for (int row = 0; row < 32; row++) photo[row] = DARK_A + row * TOP_A / 31.0;
    end

    always #25 clk = ~clk;
    initial begin
        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
    end

    // Print OUT at cycle 90 of every row; WAKE rises once a row and the row
    // is the one selected. Frame 1 releases every pixel for the first time.
    integer rows_seen = -1;
    integer row;
    always @(posedge wake) begin
        rows_seen = rows_seen + 1;
        #(10.0 * CYCLE_NS);
        row = $clog2(sel);
        #(80.0 * CYCLE_NS);
        if (rows_seen > 0) begin
            frame = (rows_seen - 1) / 32 + 1;
            $display("read %0d %0d %.9e %.9e", frame, row, photo[row], out);
            if (frame == FRAMES && row == 31) $finish;
        end
    end
endmodule
