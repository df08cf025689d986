// Sequencer testbench around the column model

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  ROWS         = 32;
    localparam int  ROW_CYCLES   = 100;
    localparam int  FRAME_CYCLES = 20000;
    localparam int  LAND_SHARES  = 128;
    localparam int  FRAMES       = 4;
    localparam real PERIOD_S     = 50e-9;
    localparam int  SHOWN        = 20;

    // Settle row in cycles from reset: bypass, then shares of four cycles,
    // TX in the first and SHARE in the last two
    localparam int SETTLE_STOP       = 80;
    localparam int BOOST_STOP        = 40;
    localparam int LAND_STOP         = SETTLE_STOP + 4 * LAND_SHARES;
    localparam int SETTLE_WAKE_STOP  = LAND_STOP + 16;
    localparam int SETTLE_CYCLES     = LAND_STOP + 20;

    // Row sequence in cycles from WAKE rising
    localparam int WAKE_STOP      = 96;
    localparam int SELECT_STOP    = 86;
    localparam int TX_START       = 2;
    localparam int TX_STOP        = 86;
    localparam int SHS_STOP       = 20;
    localparam int SIGNAL_STOP    = 21;
    localparam int RESET_START    = 60;
    localparam int RESET_STOP     = 84;
    localparam int HOLD_START     = 21;
    localparam int HOLD_STOP      = 96;
    localparam int SHARE_START    = 87;
    localparam int SHARE_STOP     = 91;
    localparam int RST_START      = 22;
    localparam int RST_STOP       = 26;
    localparam int RST_END_START  = 58;
    localparam int RST_END_STOP   = 86;

    // Supplies and photodiode charges
    localparam real VDDA_V        = 1.8;
    localparam real VDDD_V        = 1.8;
    localparam real IBIAS_A       = 5e-6;
    localparam real DARK_A        = 500e-15;
    localparam real CHARGE_STEP_C = 0.25e-15;
    localparam int  CHARGE_STEPS  = 9;
    localparam int  PULSE_START   = 6000;
    localparam int  PULSE_STOP    = 16000;

    // The model's OUT sits about 12 mV above the ideal balance and its gain is
    // about 3 % low at tt, from the finite gains and the switches' charge
    localparam real GAIN_TOLERANCE   = 0.05;
    localparam real OFFSET_TOLERANCE = 15e-3;

    localparam int CYCLES = SETTLE_CYCLES + FRAMES * FRAME_CYCLES;

    logic clk = 1'b0;
    logic rst_n;
    logic wake, settle, boost, share, tx, shs, shr, hold, rst_end;
    logic [ROWS-1:0] sel, rst;
    real vdda = VDDA_V, vddd = VDDD_V, vss = 0.0, ibias = IBIAS_A;
    real pd [0:ROWS-1];
    real out;

    sequencer dut (
        .clk, .rst_n, .wake, .settle, .boost, .share, .tx, .shs, .shr, .hold, .rst_end, .sel, .rst
    );

    tomlux_column column (
        .vdda, .vddd, .vss, .ibias,
        .wake, .settle, .boost, .share, .tx, .shs, .shr, .hold, .rst_end,
        .sel_in(sel), .rst_in(rst), .pd(pd), .out(out)
    );

    int failures = 0;
    int cycle = -1;
    int reads = 0;
    real worst_error = 0.0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN) $display("FAIL cycle %0d (%0t): %s", cycle, $realtime, message);
        if (failures == SHOWN) $display("further failures are counted, not shown");
    endtask

    // Run the 20 MHz clock and count cycles from the first edge after reset
    always #25 clk = ~clk;

    initial begin
        rst_n = 1'b0;
        #60 rst_n = 1'b1;
    end

    always @(posedge clk) if (rst_n) cycle <= cycle + 1;

    // Expected controls of one cycle
    function automatic int frame_row(input int count);
        int offset;
        if (count < SETTLE_CYCLES) return -1;
        offset = (count - SETTLE_CYCLES) % FRAME_CYCLES;
        return offset < ROWS * ROW_CYCLES ? offset / ROW_CYCLES : -1;
    endfunction

    function automatic int row_phase(input int count);
        return count < SETTLE_CYCLES ? count : (count - SETTLE_CYCLES) % FRAME_CYCLES % ROW_CYCLES;
    endfunction

    // Bits: share, wake, settle, boost, tx, shs, shr, hold, rst_end
    function automatic logic [8:0] expected_controls(input int count);
        int phase;
        phase = row_phase(count);
        if (count < SETTLE_CYCLES)
            return {count >= SETTLE_STOP && count < LAND_STOP && (count - SETTLE_STOP) % 4 >= 2,
                    count < SETTLE_WAKE_STOP, count < SETTLE_STOP, count < BOOST_STOP,
                    count >= SETTLE_STOP && count < LAND_STOP && (count - SETTLE_STOP) % 4 == 0,
                    2'b00, count >= SETTLE_STOP && count < SETTLE_WAKE_STOP, 1'b0};
        if (frame_row(count) < 0) return '0;
        return {frame_row(count) == ROWS - 1 && phase >= SHARE_START && phase < SHARE_STOP,
                phase < WAKE_STOP, 2'b00,
                phase >= TX_START && phase < TX_STOP,
                phase < SHS_STOP,
                phase < SIGNAL_STOP || (phase >= RESET_START && phase < RESET_STOP),
                phase >= HOLD_START && phase < HOLD_STOP,
                phase >= RST_END_START && phase < RST_END_STOP};
    endfunction

    function automatic logic [ROWS-1:0] expected_row_line(input int count, input int start, input int stop);
        int row, phase;
        row = frame_row(count);
        phase = row_phase(count);
        if (row < 0) return '0;
        return (phase >= start && phase < stop) ? ROWS'(1) << row : '0;
    endfunction

    string names [9] = '{"rst_end", "hold", "shr", "shs", "tx", "boost", "settle", "wake", "share"};

    logic [8:0] last_controls = '0;
    logic [ROWS-1:0] last_rst = '0;
    int window_row = -1;
    int shr_rises, released_at, rst_end_at, second_at, settle_fell_at;
    int wake_rises_in_frame = 0;
    int land_shares = 0;
    bit settled = 1'b0;

    function automatic int row_of(input logic [ROWS-1:0] lines);
        for (int row = 0; row < ROWS; row++) if (lines[row]) return row;
        return -1;
    endfunction

    // Compare every control with its expected cycle
    task automatic compare_cycle();
        logic [8:0] expected, seen;
        logic [ROWS-1:0] sel_expected, rst_expected;
        expected = expected_controls(cycle);
        seen = {share, wake, settle, boost, tx, shs, shr, hold, rst_end};
        sel_expected = expected_row_line(cycle, 0, SELECT_STOP);
        rst_expected = expected_row_line(cycle, RST_START, RST_STOP);
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (seen[bit_index] !== expected[bit_index])
                fail($sformatf("%s is %b, expected %b", names[bit_index], seen[bit_index], expected[bit_index]));
        if (sel !== sel_expected) fail($sformatf("sel is %h, expected %h", sel, sel_expected));
        if (rst !== rst_expected) fail($sformatf("rst is %h, expected %h", rst, rst_expected));
    endtask

    // Check the rules of the row sequence on the outputs alone
    task automatic check_rules();
        // Count the rows of each frame and keep WAKE low after its last row
        if (cycle > SETTLE_CYCLES && (cycle - SETTLE_CYCLES) % FRAME_CYCLES == 0) begin
            if (wake_rises_in_frame != ROWS)
                fail($sformatf("%0d rows woken in a frame, expected %0d", wake_rises_in_frame, ROWS));
            wake_rises_in_frame = 0;
        end
        if (frame_row(cycle) < 0 && settled && wake) fail("WAKE is high after the frame's last row");

        if ($countones(sel) > 1) fail($sformatf("rows %h selected at once", sel));
        if ((rst & ~sel) != '0) fail($sformatf("rst %h outside its own row's window (sel %h)", rst, sel));
        if (sel != '0 && !wake) fail("a row is selected while WAKE is low");
        if (settle && !wake) fail("SETTLE is high while WAKE is low");
        if (settle && (settled || sel != '0)) fail("SETTLE is high outside the settle row");
        if (settle && (tx || hold)) fail("TX or HOLD is high while SETTLE bypasses the filters");
        if (share && !hold) fail("SHARE is high while HOLD is low");

        // Count the landing shares of the settle row, each after its sample
        if (!settled && share && !last_controls[8]) land_shares++;
        if (share && tx) fail("SHARE and TX are high together");

        // Open a row window on WAKE rising
        if (wake && !last_controls[7]) begin
            window_row = -1;
            shr_rises = 0;
            released_at = -1;
            rst_end_at = -1;
            second_at = -1;
            settle_fell_at = -1;
            if (settled) wake_rises_in_frame++;
        end
        if (sel != '0 && window_row < 0) window_row = row_of(sel);
        if (sel != '0 && row_of(sel) != window_row) fail("the selected row changes inside one WAKE pulse");

        // Follow the release, RST_END and the two SHR phases
        if ((last_rst & ~rst) != '0) begin
            if (row_of(last_rst & ~rst) != window_row) fail("RST falls outside its own row's window");
            released_at = cycle;
        end
        if (rst_end && !last_controls[0]) begin
            if (released_at < 0 || released_at >= cycle) fail("RST_END rises before the release");
            rst_end_at = cycle;
        end
        if (shr && !last_controls[2]) begin
            shr_rises++;
            if (shr_rises == 2) begin
                second_at = cycle;
                if (rst_end_at < 0 || rst_end_at >= cycle) fail("SHR's second phase starts before RST_END");
                if (rst != '0) fail("SHR's second phase starts while RST is high");
            end
        end
        if (!settle && last_controls[6]) settle_fell_at = cycle;

        // Close the row window on WAKE falling
        if (!wake && last_controls[7]) begin
            if (!settled) begin
                if (settle_fell_at < 0) fail("SETTLE does not fall before WAKE in the settle row");
                if (window_row >= 0) fail("a row is selected in the settle row");
                if (land_shares != LAND_SHARES)
                    fail($sformatf("%0d landing shares in the settle row, expected %0d", land_shares, LAND_SHARES));
                settled = 1'b1;
            end else begin
                if (window_row < 0) fail("a row window has no row selected");
                if (shr_rises != 2) fail($sformatf("SHR has %0d phases in row %0d", shr_rises, window_row));
                if (released_at < 0) fail($sformatf("row %0d is never released", window_row));
            end
        end
    endtask

    // Photodiode charge of one row in one frame
    function automatic real photo_charge(input int frame, input int row);
        return CHARGE_STEP_C * ((5 * row + 3 * frame) % CHARGE_STEPS);
    endfunction

    // Integrate each photodiode's current as the bench drives it
    real charge [0:ROWS-1];
    real changed_ns = 0.0;

    function automatic real charge_now(input int row);
        return charge[row] + pd[row] * ($realtime - changed_ns) * 1e-9;
    endfunction

    task automatic drive_pd(input int frame, input bit on);
        real width_s;
        width_s = (PULSE_STOP - PULSE_START) * PERIOD_S;
        for (int row = 0; row < ROWS; row++) charge[row] = charge_now(row);
        changed_ns = $realtime;
        for (int row = 0; row < ROWS; row++)
            pd[row] = DARK_A + (on ? photo_charge(frame, row) / width_s : 0.0);
    endtask

    initial begin
        for (int row = 0; row < ROWS; row++) begin
            pd[row] = DARK_A;
            charge[row] = 0.0;
        end
    end

    // Pulse the photo-current in the dark part of each frame
    task automatic drive_light();
        int offset;
        if (cycle < SETTLE_CYCLES) return;
        offset = (cycle - SETTLE_CYCLES) % FRAME_CYCLES;
        if (offset == PULSE_START) drive_pd((cycle - SETTLE_CYCLES) / FRAME_CYCLES, 1'b1);
        if (offset == PULSE_STOP) drive_pd((cycle - SETTLE_CYCLES) / FRAME_CYCLES, 1'b0);
    endtask

    // Take each row's charge from its release to its signal sample, and OUT while held
    real released_charge [0:ROWS-1];
    bit released [0:ROWS-1];
    real read_charge, held_out;
    bit sampled, held;
    int read_frame;

    initial for (int row = 0; row < ROWS; row++) released[row] = 1'b0;

    task automatic follow_read();
        int row;
        row = row_of(sel);
        if ((last_rst & ~rst) != '0) begin
            released_charge[row_of(last_rst & ~rst)] = charge_now(row_of(last_rst & ~rst));
            released[row_of(last_rst & ~rst)] = 1'b1;
        end
        if (wake && !last_controls[7]) begin
            sampled = 1'b0;
            held = 1'b0;
            read_frame = (cycle - SETTLE_CYCLES) / FRAME_CYCLES;
        end
        if (!shr && last_controls[2] && row >= 0) begin
            if (!sampled && released[row]) begin
                read_charge = charge_now(row) - released_charge[row];
                sampled = 1'b1;
            end else if (sampled && second_at >= 0) begin
                held = 1'b1;
            end
        end
        if (held && hold) held_out = out;

        // Judge OUT at the end of each row of a valid frame
        if (!wake && last_controls[7] && settled && read_frame >= 1) judge(window_row);
    endtask

    task automatic judge(input int row);
        real expected, error, limit;
        if (row < 0) return;
        if (!sampled || !held) begin
            fail($sformatf("row %0d in frame %0d is never sampled and held", row, read_frame));
            return;
        end
        expected = column.VREF_V + column.CH_RATIO * read_charge / column.CFB_F;
        error = held_out - expected;
        limit = GAIN_TOLERANCE * magnitude(expected - column.VREF_V) + OFFSET_TOLERANCE;
        reads++;
        if (error != error) begin
            fail($sformatf("OUT of row %0d is not a number", row));
            return;
        end
        if (magnitude(error) > worst_error) worst_error = magnitude(error);
        if (magnitude(error) > limit)
            fail($sformatf("OUT of row %0d in frame %0d is %.4f V for %.3f fC, expected %.4f V",
                           row, read_frame, held_out, read_charge * 1e15, expected));
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Check each cycle in a fixed order
    always @(negedge clk) if (cycle >= 0) begin
        compare_cycle();
        check_rules();
        drive_light();
        follow_read();
        last_controls = {share, wake, settle, boost, tx, shs, shr, hold, rst_end};
        last_rst = rst;
    end

    // Stop after the settle row and every frame
    initial begin
        wait (cycle == CYCLES + 1);
        $display("bench: %0d cycles, %0d reads judged, worst OUT error %.2f mV", cycle, reads,
                 worst_error * 1e3);
        if (reads != ROWS * (FRAMES - 1)) fail($sformatf("%0d reads judged, expected %0d", reads, ROWS * (FRAMES - 1)));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
