// Sequencer playback for the analog frame bench

`timescale 1ns / 1ps

module sequencer_playback;
    localparam real STOP_NS = 2006000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake, tx, shs, shr, hold;
    logic [31:0] sel, rst;
    integer file;

    sequencer dut (.clk, .rst_n, .wake, .tx, .shs, .shr, .hold, .sel, .rst);

    // Run the 20 MHz clock, pulse reset low from 1 ns to 41 ns
    always #25 clk = ~clk;
    initial begin
        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
    end

    // Write one d_source line per change of the row-0 controls
    initial begin
        string path;
        if (!$value$plusargs("out=%s", path)) path = "sequencer_frame.vec";
        file = $fopen(path, "w");
        $fdisplay(file, "* time wake tx shs shr hold sel0 rst0");
        #(STOP_NS);
        $fclose(file);
        $finish;
    end

    logic [6:0] controls, written;
    assign controls = {wake, tx, shs, shr, hold, sel[0], rst[0]};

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
        $fdisplay(file, "%.12e %s %s %s %s %s %s %s", seconds, state(wake), state(tx), state(shs),
                  state(shr), state(hold), state(sel[0]), state(rst[0]));
    endtask

    function automatic string state(input logic value);
        case (value)
            1'b0: return "0s";
            1'b1: return "1s";
            default: return "Us";
        endcase
    endfunction
endmodule
