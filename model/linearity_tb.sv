// Tomlux model linearity bench

`timescale 1ns / 1ps

module linearity_tb #(
    parameter real    VDDA_V  = 1.8,
    parameter real    DARK_A  = 0.5e-12,
    parameter real    TOP_A   = 6.0e-12,
    parameter integer STEPS   = 100
);

    localparam real CYCLE_NS = 50.0;
    localparam integer FRAME_CYCLES = 20000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake, settle, boost, share, tx, shs, shr, hold, rst_end;
    logic [0:0] sel, rst;
    real photo [0:31];
    real out;
    integer frame = -1;

    sequencer #(.ROWS(1), .FRAME_CYCLES(FRAME_CYCLES)) controls (
        .clk, .rst_n, .wake, .settle, .boost, .share, .tx, .shs, .shr, .hold, .rst_end, .sel, .rst
    );

    tomlux_column column (
        .vdda(VDDA_V), .vddd(VDDA_V), .vss(0.0), .ibias(5.0e-6),
        .wake, .settle, .boost, .share, .tx, .shs, .shr, .hold, .rst_end,
        .sel_in({31'b0, sel}), .rst_in({31'b0, rst}),
        .pd(photo), .out
    );

    always #25 clk = ~clk;
    initial begin
        for (int row = 0; row < 32; row++) photo[row] = DARK_A;
        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
    end

    // Count frames by WAKE, which rises once a row; the settle row is frame 0.
    // Frame 1 releases the pixel for the first time. Frame k + 2 reads step k,
    // whose current starts at cycle 23 of frame k + 1, while M4 is on.
    always @(posedge wake) frame = frame + 1;

    always @(posedge wake) begin
        #(23.0 * CYCLE_NS);
        if (frame >= 1 && frame <= STEPS + 1) photo[0] = DARK_A + (frame - 1) * TOP_A / STEPS;
    end

    always @(posedge wake) begin
        #(90.0 * CYCLE_NS);
        if (frame >= 2) $display("read %0d %.9e %.9e", frame - 2, (frame - 2) * TOP_A / STEPS, out);
        if (frame == STEPS + 2) $finish;
    end
endmodule
