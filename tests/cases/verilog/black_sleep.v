// Footed black cell through sleep and wake
`timescale 1ns / 1ps

module bench;
`include "black_dut.vh"

    initial begin
        // Evaluate vector 1 before sleep
        clk = 0; gh = 0; ph = 0; gl = 0; pl = 0; sleep = 0; sleep_b = 1;
        #1 clk = 1;
        #1 $display("step evaluate_g %b", g);
        $display("step evaluate_p %b", p);

        // Sleep with CLK high
        sleep = 1; sleep_b = 0;
        #1 $display("step asleep_g %b", g);
        $display("step asleep_p %b", p);

        // Release SLEEP first, then SLEEP_B
        sleep = 0;
        #1 $display("step sleep_b_low_g %b", g);
        sleep_b = 1;
        #1 $display("step woken_g %b", g);
        $display("step woken_p %b", p);

        // Evaluate again without a precharge
        ph = 1; pl = 1;
        #1 $display("step woken_high_p %b", p);
        $display("step woken_low_g %b", g);

        // Precharge, then evaluate both outputs
        clk = 0; ph = 0; pl = 0;
        #1 $display("step precharge_after_wake_g %b", g);
        $display("step precharge_after_wake_p %b", p);
        clk = 1;
        #1 $display("step evaluate_after_wake_g %b", g);
        $display("step evaluate_after_wake_p %b", p);
        gh = 1; ph = 1; pl = 1;
        #1 $display("step rise_after_wake_g %b", g);
        $display("step rise_after_wake_p %b", p);

        // Assert SLEEP alone
        sleep = 1;
        #1 $display("step sleep_only_g %b", g);
        $display("step sleep_only_p %b", p);
        sleep = 0;
        clk = 0;
        #1 $display("step precharge_after_sleep_only_g %b", g);
        $display("step precharge_after_sleep_only_p %b", p);

        // Sleep during precharge
        sleep = 1; sleep_b = 0;
        #1 $display("step asleep_in_precharge_g %b", g);
        sleep = 0; sleep_b = 1;
        #1 $display("step woken_in_precharge_g %b", g);
        $display("step woken_in_precharge_p %b", p);
        $finish;
    end
endmodule
