// Footless buffer with its input falling during evaluate
`timescale 1ns / 1ps
`define CELL lbd_buf_1

module bench;
`include "dut.vh"

    initial begin
        // Evaluate a high input
        clk = 0; a = 0; sleep = 0; sleep_b = 1;
        #1 clk = 1;
        #1 a = 1;
        #1 $display("step evaluate_high %b", x);

        // Drop the input while CLK is high
        a = 0;
        #1 $display("step fall_in_evaluate %b", x);
        a = 1;
        #1 $display("step rise_again %b", x);
        a = 0;

        // Recover through a precharge
        clk = 0;
        #1 $display("step precharge %b", x);
        clk = 1;
        #1 $display("step evaluate_low %b", x);

        // Drive an unknown input in each phase
        a = 1'bx;
        #1 $display("step unknown_input %b", x);
        clk = 0;
        #1 $display("step unknown_input_in_precharge %b", x);
        a = 0;
        #1 $display("step known_in_precharge %b", x);
        $finish;
    end
endmodule
