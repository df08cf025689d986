// Tomlux readout sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int ROWS         = 32,
    parameter int ROW_CYCLES   = 100,
    parameter int FRAME_CYCLES = 20000,
    parameter int LAND_SHARES  = 128
) (
    input  logic            clk,
    input  logic            rst_n,
    output logic            wake,
    output logic            settle,
    output logic            boost,
    output logic            share,
    output logic            tx,
    output logic            shs,
    output logic            shr,
    output logic            hold,
    output logic            rst_end,
    output logic [ROWS-1:0] sel,
    output logic [ROWS-1:0] rst
);

    // Settle row in cycles from reset: the filters' bypass, then the landing
    // shares of four cycles each: TX (sample), a cycle for the column line
    // to settle, and two of SHARE. After it the filters share once a frame,
    // in the last row, one cycle after TX falls. SHARE opens and closes every
    // share while WAKE, HOLD and the guard stay still.
    localparam int LAND_START    = 80;
    localparam int LAND_END      = LAND_START + 4 * LAND_SHARES;
    localparam int SETTLE_CYCLES = LAND_END + 20;
    localparam int COUNT_CYCLES  = FRAME_CYCLES > SETTLE_CYCLES ? FRAME_CYCLES : SETTLE_CYCLES;

    localparam int FRAME_BITS = $clog2(COUNT_CYCLES);
    localparam int PHASE_BITS = $clog2(ROW_CYCLES);
    localparam int ROW_BITS   = ROWS > 1 ? $clog2(ROWS) : 1;

    localparam logic [FRAME_BITS-1:0] BOOST_END       = FRAME_BITS'(40);
    localparam logic [FRAME_BITS-1:0] BYPASS_END      = FRAME_BITS'(LAND_START);
    localparam logic [FRAME_BITS-1:0] SHARES_END      = FRAME_BITS'(LAND_END);
    localparam logic [FRAME_BITS-1:0] SETTLE_WAKE_END = FRAME_BITS'(LAND_END + 16);
    localparam logic [FRAME_BITS-1:0] SETTLE_LAST     = FRAME_BITS'(SETTLE_CYCLES - 1);

    // Row phase, in clock cycles from WAKE rising
    localparam logic [PHASE_BITS-1:0] TX_ON       = PHASE_BITS'(2);
    localparam logic [PHASE_BITS-1:0] SHS_OFF     = PHASE_BITS'(20);
    localparam logic [PHASE_BITS-1:0] HOLD_ON     = PHASE_BITS'(21);
    localparam logic [PHASE_BITS-1:0] SIGNAL_OFF  = PHASE_BITS'(21);
    localparam logic [PHASE_BITS-1:0] RST_ON      = PHASE_BITS'(22);
    localparam logic [PHASE_BITS-1:0] RST_OFF     = PHASE_BITS'(26);
    localparam logic [PHASE_BITS-1:0] RST_END_ON  = PHASE_BITS'(58);
    localparam logic [PHASE_BITS-1:0] RESET_ON    = PHASE_BITS'(60);
    localparam logic [PHASE_BITS-1:0] RESET_OFF   = PHASE_BITS'(84);
    localparam logic [PHASE_BITS-1:0] SELECT_OFF  = PHASE_BITS'(86);
    localparam logic [PHASE_BITS-1:0] SHARE_ON    = PHASE_BITS'(87);
    localparam logic [PHASE_BITS-1:0] SHARE_OFF   = PHASE_BITS'(91);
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
    logic                  landing;
    logic                  land_sample;
    logic                  land_share;

    // Run the settle row after reset on the frame counter, then count cycles
    // in the frame and in the row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settling    <= 1'b1;
            frame_cycle <= '0;
            phase       <= '0;
            row         <= '0;
        end else if (settling) begin
            if (frame_cycle == SETTLE_LAST) begin
                settling    <= 1'b0;
                frame_cycle <= '0;
            end else begin
                frame_cycle <= frame_cycle + 1'b1;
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

    // Landing shares: TX in the first cycle of four, SHARE in the last two
    assign landing = settling && frame_cycle >= BYPASS_END && frame_cycle < SHARES_END;
    assign land_sample = landing && frame_cycle[1:0] == 2'd0;
    assign land_share = landing && frame_cycle[1];

    // Decode the row phase into registered controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake    <= 1'b0;
            settle  <= 1'b0;
            boost   <= 1'b0;
            share   <= 1'b0;
            tx      <= 1'b0;
            shs     <= 1'b0;
            shr     <= 1'b0;
            hold    <= 1'b0;
            rst_end <= 1'b0;
            sel     <= '0;
            rst     <= '0;
        end else begin
            wake    <= settling ? frame_cycle < SETTLE_WAKE_END : active && phase < WAKE_OFF;
            settle  <= settling && frame_cycle < BYPASS_END;
            boost   <= settling && frame_cycle < BOOST_END;
            tx      <= land_sample || (active && phase >= TX_ON && phase < SELECT_OFF);
            shs     <= active && phase < SHS_OFF;
            shr     <= active && (phase < SIGNAL_OFF || (phase >= RESET_ON && phase < RESET_OFF));
            hold    <= settling ? frame_cycle >= BYPASS_END && frame_cycle < SETTLE_WAKE_END
                                : active && phase >= HOLD_ON && phase < WAKE_OFF;
            share   <= land_share || (active && row == ROW_BITS'(ROWS - 1) && phase >= SHARE_ON && phase < SHARE_OFF);
            rst_end <= active && phase >= RST_END_ON && phase < SELECT_OFF;
            sel     <= active && phase < SELECT_OFF ? ROW_ONE << row : '0;
            rst     <= active && phase >= RST_ON && phase < RST_OFF ? ROW_ONE << row : '0;
        end
    end

endmodule
