// Footless buffer through sleep and wake
`timescale 1ns / 1ps
`define CELL lbd_buf_1

module bench;
`include "dut.vh"

    initial begin
        // Evaluate vector 1 before sleep
        clk = 0; a = 0; sleep = 0; sleep_b = 1;
        #1 clk = 1;
        #1 $display("step evaluate %b", x);

        // Sleep with CLK high
        sleep = 1; sleep_b = 0;
        #1 $display("step asleep %b", x);

        // Release SLEEP_B first, then SLEEP
        sleep_b = 1;
        #1 $display("step sleep_high %b", x);
        sleep = 0;
        #1 $display("step woken %b", x);

        // Evaluate again without a precharge
        a = 1;
        #1 $display("step woken_high %b", x);
        a = 0;
        #1 $display("step woken_low %b", x);

        // Precharge, then evaluate both values
        clk = 0;
        #1 $display("step precharge_after_wake %b", x);
        clk = 1;
        #1 $display("step evaluate_after_wake %b", x);
        a = 1;
        #1 $display("step rise_after_wake %b", x);

        // Wake with CLK low and the input still high
        sleep = 1; sleep_b = 0;
        #1 clk = 0;
        #1 sleep = 0; sleep_b = 1;
        #1 $display("step woken_low_clock_high_input %b", x);
        a = 0;
        #1 $display("step precharge_after_input_fall %b", x);
        $finish;
    end
endmodule
