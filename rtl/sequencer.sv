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
    output logic            settle,
    output logic            boost,
    output logic            tx,
    output logic            shs,
    output logic            shr,
    output logic            hold,
    output logic            rst_end,
    output logic [ROWS-1:0] sel,
    output logic [ROWS-1:0] rst
);

    localparam int FRAME_BITS = $clog2(FRAME_CYCLES);
    localparam int PHASE_BITS = $clog2(ROW_CYCLES);
    localparam int ROW_BITS   = ROWS > 1 ? $clog2(ROWS) : 1;

    // Row phase, in clock cycles from WAKE rising
    localparam logic [PHASE_BITS-1:0] TX_ON       = PHASE_BITS'(2);
    localparam logic [PHASE_BITS-1:0] SHS_OFF     = PHASE_BITS'(20);
    localparam logic [PHASE_BITS-1:0] HOLD_ON     = PHASE_BITS'(21);
    localparam logic [PHASE_BITS-1:0] SIGNAL_OFF  = PHASE_BITS'(21);
    localparam logic [PHASE_BITS-1:0] RST_ON      = PHASE_BITS'(22);
    localparam logic [PHASE_BITS-1:0] RST_OFF     = PHASE_BITS'(26);
    localparam logic [PHASE_BITS-1:0] BOOST_OFF   = PHASE_BITS'(40);
    localparam logic [PHASE_BITS-1:0] RST_END_ON  = PHASE_BITS'(58);
    localparam logic [PHASE_BITS-1:0] RESET_ON    = PHASE_BITS'(60);
    localparam logic [PHASE_BITS-1:0] SETTLE_OFF  = PHASE_BITS'(80);
    localparam logic [PHASE_BITS-1:0] RESET_OFF   = PHASE_BITS'(84);
    localparam logic [PHASE_BITS-1:0] SELECT_OFF  = PHASE_BITS'(86);
    localparam logic [PHASE_BITS-1:0] WAKE_OFF    = PHASE_BITS'(96);
    localparam logic [PHASE_BITS-1:0] PHASE_LAST  = PHASE_BITS'(ROW_CYCLES - 1);

    localparam logic [ROWS-1:0]       ROW_ONE       = ROWS'(1);
    localparam logic [FRAME_BITS-1:0] FRAME_LAST    = FRAME_BITS'(FRAME_CYCLES - 1);
    localparam logic [FRAME_BITS-1:0] ACTIVE_CYCLES = FRAME_BITS'(ROWS * ROW_CYCLES);

    logic [FRAME_BITS-1:0] frame_cycle;
    logic [PHASE_BITS-1:0] phase;
    logic [ROW_BITS-1:0]   row;
    logic                  settling;
    logic                  active;

    // Run one settle row after reset, then count cycles in the frame and in the row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settling    <= 1'b1;
            frame_cycle <= '0;
            phase       <= '0;
            row         <= '0;
        end else if (settling) begin
            if (phase == PHASE_LAST) begin
                settling <= 1'b0;
                phase    <= '0;
            end else begin
                phase <= phase + 1'b1;
            end
        end else begin
            if (frame_cycle == FRAME_LAST) frame_cycle <= '0;
            else frame_cycle <= frame_cycle + 1'b1;

            if (frame_cycle == FRAME_LAST) begin
                phase <= '0;
                row   <= '0;
            end else if (phase == PHASE_LAST) begin
                phase <= '0;
                if (active && row != ROW_BITS'(ROWS - 1)) row <= row + 1'b1;
            end else begin
                phase <= phase + 1'b1;
            end
        end
    end

    assign active = !settling && frame_cycle < ACTIVE_CYCLES;

    // Decode the row phase into registered controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake    <= 1'b0;
            settle  <= 1'b0;
            boost   <= 1'b0;
            tx      <= 1'b0;
            shs     <= 1'b0;
            shr     <= 1'b0;
            hold    <= 1'b0;
            rst_end <= 1'b0;
            sel     <= '0;
            rst     <= '0;
        end else begin
            wake    <= (settling || active) && phase < WAKE_OFF;
            settle  <= settling && phase < SETTLE_OFF;
            boost   <= settling && phase < BOOST_OFF;
            tx      <= active && phase >= TX_ON && phase < SELECT_OFF;
            shs     <= active && phase < SHS_OFF;
            shr     <= active && (phase < SIGNAL_OFF || (phase >= RESET_ON && phase < RESET_OFF));
            hold    <= active && phase >= HOLD_ON && phase < WAKE_OFF;
            rst_end <= active && phase >= RST_END_ON && phase < SELECT_OFF;
            sel     <= active && phase < SELECT_OFF ? ROW_ONE << row : '0;
            rst     <= active && phase >= RST_ON && phase < RST_OFF ? ROW_ONE << row : '0;
        end
    end

endmodule
