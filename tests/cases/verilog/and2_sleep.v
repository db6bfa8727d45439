// Footed AND2 through sleep and wake
`timescale 1ns / 1ps

module bench;
`include "and2_dut.vh"

    initial begin
        // Evaluate a low output before sleep
        clk = 0; a = 1; b = 0; sleep = 0; sleep_b = 1;
        #1 clk = 1;
        #1 $display("step evaluate %b", x);

        // Sleep with CLK high
        sleep = 1; sleep_b = 0;
        #1 $display("step asleep %b", x);

        // Release SLEEP first, then SLEEP_B
        sleep = 0;
        #1 $display("step sleep_b_low %b", x);
        sleep_b = 1;
        #1 $display("step woken %b", x);

        // Evaluate again without a precharge
        b = 1;
        #1 $display("step woken_high %b", x);
        b = 0;
        #1 $display("step woken_low %b", x);

        // Precharge, then evaluate both values
        clk = 0;
        #1 $display("step precharge_after_wake %b", x);
        clk = 1;
        #1 $display("step evaluate_after_wake %b", x);
        b = 1;
        #1 $display("step rise_after_wake %b", x);

        // Assert SLEEP_B alone
        sleep_b = 0;
        #1 $display("step sleep_b_only %b", x);
        sleep_b = 1;
        #1 $display("step sleep_b_only_released %b", x);
        clk = 0;
        #1 $display("step precharge_after_sleep_b_only %b", x);

        // Sleep during precharge
        sleep = 1; sleep_b = 0;
        #1 $display("step asleep_in_precharge %b", x);
        sleep = 0; sleep_b = 1;
        #1 $display("step woken_in_precharge %b", x);
        $finish;
    end
endmodule
