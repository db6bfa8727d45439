// Footless buffer while awake
`timescale 1ns / 1ps
`define CELL lbd_buf_1

module bench;
`include "dut.vh"

    initial begin
        // Power up in evaluate
        clk = 1; a = 0; sleep = 0; sleep_b = 1;
        #1 $display("step before_precharge %b", x);

        // Precharge and evaluate a low input
        clk = 0;
        #1 $display("step precharge %b", x);
        clk = 1;
        #1 $display("step evaluate_low %b", x);

        // Raise the input during evaluate
        a = 1;
        #1 $display("step rise_in_evaluate %b", x);

        // Lower CLK ahead of the input, as in a chain
        clk = 0;
        #1 $display("step clock_fall_input_high %b", x);
        a = 0;
        #1 $display("step input_fall_in_precharge %b", x);
        clk = 1;
        #1 $display("step evaluate_after_fall %b", x);

        // Raise the input while CLK is low
        clk = 0;
        #1 a = 1;
        #1 $display("step input_high_in_precharge %b", x);
        clk = 1;
        #1 $display("step clock_rise_input_high %b", x);
        clk = 0;
        #1 $display("step precharge_still_high %b", x);
        a = 0;
        #1 $display("step precharge_recovered %b", x);
        clk = 1;
        #1 $display("step evaluate_recovered %b", x);
        $finish;
    end
endmodule
