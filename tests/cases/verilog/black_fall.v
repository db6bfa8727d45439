// Footed black cell with inputs falling after an output rose
`timescale 1ns / 1ps

module bench;
`include "black_dut.vh"

    initial begin
        // Evaluate G through PH and GL, and P
        clk = 0; gh = 0; ph = 1; gl = 1; pl = 1; sleep = 0; sleep_b = 1;
        #1 clk = 1;
        #1 $display("step evaluate_g %b", g);
        $display("step evaluate_p %b", p);

        // Drop GL: G is flagged, P keeps its value
        gl = 0;
        #1 $display("step gl_fall_g %b", g);
        $display("step gl_fall_p %b", p);

        // Drop PL: P is flagged too
        pl = 0;
        #1 $display("step pl_fall_p %b", p);

        // Recover through a precharge, then let GH hold G while PH falls
        clk = 0; gh = 1; ph = 1; gl = 1; pl = 0;
        #1 clk = 1;
        #1 $display("step evaluate_gh_g %b", g);
        ph = 0;
        #1 $display("step ph_fall_gh_high_g %b", g);
        $display("step ph_fall_gh_high_p %b", p);
        gh = 0;
        #1 $display("step gh_fall_g %b", g);

        // Drive unknown inputs that are cut off, then ones that are not
        clk = 0; gh = 0; ph = 0; gl = 0; pl = 0;
        #1 clk = 1;
        #1 gl = 1'bx; pl = 1'bx;
        #1 $display("step unknown_cut_off_g %b", g);
        $display("step unknown_cut_off_p %b", p);
        ph = 1;
        #1 $display("step unknown_reached_g %b", g);
        $display("step unknown_reached_p %b", p);
        clk = 0; gh = 1'bx; ph = 0; gl = 0; pl = 0;
        #1 $display("step unknown_in_precharge_g %b", g);
        clk = 1;
        #1 $display("step unknown_gh_g %b", g);
        $display("step unknown_gh_p %b", p);
        $finish;
    end
endmodule
