// Footed buffer with its input falling during evaluate
`timescale 1ns / 1ps
`define CELL lbd_fbuf_1

module bench;
`include "dut.vh"

    initial begin
        // Evaluate a high input
        clk = 0; a = 1; sleep = 0; sleep_b = 1;
        #1 clk = 1;
        #1 $display("step evaluate_high %b", x);

        // Drop the input while CLK is high
        a = 0;
        #1 $display("step fall_in_evaluate %b", x);
        a = 1;
        #1 $display("step rise_again %b", x);

        // Recover through a precharge
        clk = 0; a = 0;
        #1 $display("step precharge %b", x);
        clk = 1;
        #1 $display("step evaluate_low %b", x);

        // Drive unknown values
        a = 1'bx;
        #1 $display("step unknown_input %b", x);
        a = 0;
        #1 $display("step known_again %b", x);
        clk = 0;
        #1 a = 1'bx;
        #1 $display("step unknown_input_in_precharge %b", x);
        a = 0;
        clk = 1'bx;
        #1 $display("step unknown_clock %b", x);
        clk = 1;
        #1 $display("step after_unknown_clock %b", x);
        $finish;
    end
endmodule
