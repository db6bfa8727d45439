// Path delays of the generated black cell model

`timescale 1ns / 1ps

module black_delays;
    reg clk = 1'b0;
    reg gh = 1'b0;
    reg ph = 1'b0;
    reg gl = 1'b0;
    reg pl = 1'b0;
    reg sleep = 1'b0;
    reg sleep_b = 1'b1;
    wire g, p;
    realtime start;

    lbd_black_1 black (.G(g), .P(p), .CLK(clk), .GH(gh), .PH(ph), .GL(gl), .PL(pl),
        .SLEEP(sleep), .SLEEP_B(sleep_b));

    // Print the delay from the last stimulus to an output change, in ps
    task report(input [8*24-1:0] label, input value, input realtime from);
        $display("step %0s %b %0d", label, value, $rtoi((($realtime - from) * 1000.0) + 0.5));
    endtask

    initial begin
        // Evaluate both outputs through CLK, then precharge them
        #5 ph = 1'b1; gl = 1'b1; pl = 1'b1;
        #5 start = $realtime; clk = 1'b1;
        fork
            @(g) report("g_clock_rise", g, start);
            @(p) report("p_clock_rise", p, start);
        join
        #5 start = $realtime; clk = 1'b0;
        fork
            @(g) report("g_clock_fall", g, start);
            @(p) report("p_clock_fall", p, start);
        join

        // Raise PH last, which drives both outputs
        #5 ph = 1'b0;
        #5 clk = 1'b1;
        #5 start = $realtime; ph = 1'b1;
        fork
            @(g) report("g_from_ph", g, start);
            @(p) report("p_from_ph", p, start);
        join

        // Raise GL and PL last, one output each
        #5 clk = 1'b0; gl = 1'b0; pl = 1'b0;
        #5 clk = 1'b1;
        #5 start = $realtime; gl = 1'b1;
        @(g) report("g_from_gl", g, start);
        #5 start = $realtime; pl = 1'b1;
        @(p) report("p_from_pl", p, start);

        // Raise GH with PH low
        #5 clk = 1'b0; ph = 1'b0; gl = 1'b0; pl = 1'b0;
        #5 clk = 1'b1;
        #5 start = $realtime; gh = 1'b1;
        @(g) report("g_from_gh", g, start);
        #5 $finish;
    end
endmodule
