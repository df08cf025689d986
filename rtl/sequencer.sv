// Tomlux readout sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int ROWS         = 32,
    parameter int ROW_CYCLES   = 100,
    parameter int FRAME_CYCLES = 20000
) (
    input  logic            clk,
    input  logic            rst_n,
    output logic            wake,
    output logic            tx,
    output logic            shs,
    output logic            shr,
    output logic            hold,
    output logic [ROWS-1:0] sel,
    output logic [ROWS-1:0] rst
);

    // Row phase, in clock cycles from WAKE rising
    localparam int TX_ON     = 2;
    localparam int SHS_OFF   = 20;
    localparam int HOLD_ON   = 21;
    localparam int RST_ON    = 22;
    localparam int RST_OFF   = 26;
    localparam int SHR_OFF   = 60;
    localparam int SELECT_OFF = 62;
    localparam int WAKE_OFF  = 96;

    localparam int ACTIVE_CYCLES = ROWS * ROW_CYCLES;

    logic [$clog2(FRAME_CYCLES)-1:0] frame_cycle;
    logic [$clog2(ROW_CYCLES)-1:0]   phase;
    logic [$clog2(ROWS)-1:0]         row;
    logic                            active;

    // Count cycles in the frame and in the row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame_cycle <= '0;
            phase       <= '0;
            row         <= '0;
        end else begin
            if (frame_cycle == FRAME_CYCLES - 1) frame_cycle <= '0;
            else frame_cycle <= frame_cycle + 1'b1;

            if (frame_cycle == FRAME_CYCLES - 1) begin
                phase <= '0;
                row   <= '0;
            end else if (phase == ROW_CYCLES - 1) begin
                phase <= '0;
                if (active) row <= row + 1'b1;
            end else begin
                phase <= phase + 1'b1;
            end
        end
    end

    assign active = frame_cycle < ACTIVE_CYCLES;

    // Decode the row phase into registered controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake <= 1'b0;
            tx   <= 1'b0;
            shs  <= 1'b0;
            shr  <= 1'b0;
            hold <= 1'b0;
            sel  <= '0;
            rst  <= '0;
        end else begin
            wake <= active && phase < WAKE_OFF;
            tx   <= active && phase >= TX_ON && phase < SELECT_OFF;
            shs  <= active && phase < SHS_OFF;
            shr  <= active && phase < SHR_OFF;
            hold <= active && phase >= HOLD_ON && phase < WAKE_OFF;
            sel  <= '0;
            rst  <= '0;
            if (active) begin
                sel[row] <= phase < SELECT_OFF;
                rst[row] <= phase >= RST_ON && phase < RST_OFF;
            end
        end
    end

endmodule
