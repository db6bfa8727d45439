// Footed black cell while awake
`timescale 1ns / 1ps

module bench;
`include "black_dut.vh"

    integer code;

    initial begin
        // Power up in evaluate
        clk = 1; gh = 1; ph = 1; gl = 1; pl = 1; sleep = 0; sleep_b = 1;
        #1 $display("step before_precharge_g %b", g);
        $display("step before_precharge_p %b", p);

        // Evaluate every input vector after a precharge, named GH PH GL PL
        for (code = 0; code < 16; code = code + 1) begin
            clk = 0; {gh, ph, gl, pl} = code;
            #1 $display("step precharge_%b%b%b%b_g %b", gh, ph, gl, pl, g);
            $display("step precharge_%b%b%b%b_p %b", gh, ph, gl, pl, p);
            clk = 1;
            #1 $display("step evaluate_%b%b%b%b_g %b", gh, ph, gl, pl, g);
            $display("step evaluate_%b%b%b%b_p %b", gh, ph, gl, pl, p);
        end

        // Raise GH and GL apart with PH low, which tells a swap of the two
        clk = 0; gh = 0; ph = 0; gl = 0; pl = 0;
        #1 clk = 1;
        #1 gl = 1;
        #1 $display("step gl_rise_ph_low_g %b", g);
        gh = 1;
        #1 $display("step gh_rise_ph_low_g %b", g);
        clk = 0; gh = 0; gl = 0;
        #1 clk = 1;
        #1 gh = 1;
        #1 $display("step gh_alone_g %b", g);
        $display("step gh_alone_p %b", p);

        // Raise PH last, which evaluates both outputs at once
        clk = 0; gh = 0; gl = 1; pl = 1;
        #1 clk = 1;
        #1 $display("step ph_waits_g %b", g);
        $display("step ph_waits_p %b", p);
        ph = 1;
        #1 $display("step ph_rise_g %b", g);
        $display("step ph_rise_p %b", p);

        // Hold every input high through precharge
        clk = 0; gh = 1;
        #1 $display("step precharge_high_g %b", g);
        $display("step precharge_high_p %b", p);
        $finish;
    end
endmodule
