// Sequencer playback for the analog benches

`timescale 1ns / 1ps

module sequencer_playback #(
    parameter int  ROWS         = 32,
    parameter int  FRAME_CYCLES = 20000,
    parameter int  LAND_SHARES  = 128,
    parameter real STOP_NS      = 2038000.0
);

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake, settle, boost, share, tx, shs, shr, hold, rst_end;
    logic [ROWS-1:0] sel, rst;
    integer file;

    sequencer #(.ROWS(ROWS), .FRAME_CYCLES(FRAME_CYCLES), .LAND_SHARES(LAND_SHARES)) dut (
        .clk, .rst_n, .wake, .settle, .boost, .share, .tx, .shs, .shr, .hold, .rst_end, .sel, .rst
    );

    // Run the 20 MHz clock, pulse reset low from 1 ns to 41 ns
    always #25 clk = ~clk;
    initial begin
        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
    end

    // Write one d_source line per change of the row-0 controls
    initial begin
        string path;
        if (!$value$plusargs("out=%s", path)) path = "sequencer.vec";
        file = $fopen(path, "w");
        $fdisplay(file, "* time wake settle boost share tx shs shr hold rst_end sel0 rst0");
        #(STOP_NS);
        $fclose(file);
        $finish;
    end

    logic [10:0] controls, written;
    assign controls = {wake, settle, boost, share, tx, shs, shr, hold, rst_end, sel[0], rst[0]};

    initial begin
        #2;
        written = controls;
        line(0.0);
        forever begin
            @(posedge clk);
            #0.001;
            if (controls !== written) begin
                written = controls;
                line($realtime * 1e-9);
            end
        end
    end

    task automatic line(input real seconds);
        $fwrite(file, "%.12e", seconds);
        for (int bit_index = 10; bit_index >= 0; bit_index--) $fwrite(file, " %s", state(controls[bit_index]));
        $fwrite(file, "\n");
    endtask

    function automatic string state(input logic value);
        case (value)
            1'b0: return "0s";
            1'b1: return "1s";
            default: return "Us";
        endcase
    endfunction
endmodule
