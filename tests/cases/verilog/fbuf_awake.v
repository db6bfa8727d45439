// Footed buffer while awake
`timescale 1ns / 1ps
`define CELL lbd_fbuf_1

module bench;
`include "dut.vh"

    initial begin
        // Power up in evaluate
        clk = 1; a = 0; sleep = 0; sleep_b = 1;
        #1 $display("step before_precharge %b", x);
        a = 1;
        #1 $display("step before_precharge_high %b", x);

        // Precharge and evaluate a low input
        clk = 0; a = 0;
        #1 $display("step precharge %b", x);
        clk = 1;
        #1 $display("step evaluate_low %b", x);

        // Raise the input during evaluate
        a = 1;
        #1 $display("step rise_in_evaluate %b", x);

        // Hold a high input through precharge
        clk = 0;
        #1 $display("step precharge_high %b", x);
        clk = 1;
        #1 $display("step evaluate_high %b", x);

        // Change the static input during precharge
        clk = 0;
        #1 a = 0;
        #1 $display("step fall_in_precharge %b", x);
        clk = 1;
        #1 $display("step evaluate_after_fall %b", x);
        $finish;
    end
endmodule
