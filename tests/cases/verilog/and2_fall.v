// Footed AND2 with an input falling after the output rose
`timescale 1ns / 1ps

module bench;
`include "and2_dut.vh"

    initial begin
        // Evaluate both inputs high
        clk = 0; a = 1; b = 1; sleep = 0; sleep_b = 1;
        #1 clk = 1;
        #1 $display("step evaluate_high %b", x);

        // Drop A while CLK is high
        a = 0;
        #1 $display("step a_fall %b", x);
        a = 1;
        #1 $display("step a_rise_again %b", x);

        // Drop B after a fresh evaluation
        clk = 0;
        #1 clk = 1;
        #1 $display("step evaluate_again %b", x);
        b = 0;
        #1 $display("step b_fall %b", x);

        // Recover through a precharge
        clk = 0; a = 0; b = 0;
        #1 $display("step precharge %b", x);
        clk = 1;
        #1 $display("step evaluate_low %b", x);

        // Drive one input unknown, first with the other low, then high
        a = 1'bx;
        #1 $display("step unknown_a_b_low %b", x);
        b = 1;
        #1 $display("step unknown_a_b_high %b", x);
        clk = 0; a = 0; b = 0;
        #1 clk = 1;
        #1 b = 1'bx;
        #1 $display("step unknown_b_a_low %b", x);
        a = 1;
        #1 $display("step unknown_b_a_high %b", x);
        $finish;
    end
endmodule
