// Footed AND2 while awake
`timescale 1ns / 1ps

module bench;
`include "and2_dut.vh"

    integer code;

    initial begin
        // Power up in evaluate
        clk = 1; a = 1; b = 1; sleep = 0; sleep_b = 1;
        #1 $display("step before_precharge %b", x);

        // Evaluate every input pair after a precharge
        for (code = 0; code < 4; code = code + 1) begin
            clk = 0; {a, b} = code;
            #1 $display("step precharge_%b%b %b", a, b, x);
            clk = 1;
            #1 $display("step evaluate_%b%b %b", a, b, x);
        end

        // Raise the inputs one at a time during evaluate
        clk = 0; a = 0; b = 0;
        #1 clk = 1;
        #1 a = 1;
        #1 $display("step a_rise_b_low %b", x);
        b = 1;
        #1 $display("step b_rise_a_high %b", x);
        clk = 0; a = 0; b = 0;
        #1 clk = 1;
        #1 b = 1;
        #1 $display("step b_rise_a_low %b", x);
        a = 1;
        #1 $display("step a_rise_b_high %b", x);

        // Hold both inputs high through precharge
        clk = 0;
        #1 $display("step precharge_high %b", x);
        clk = 1;
        #1 $display("step evaluate_high %b", x);
        $finish;
    end
endmodule
