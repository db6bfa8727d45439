// Path delays of both generated models

`timescale 1ns / 1ps

module delays;
    reg clk = 1'b0;
    reg footed_in = 1'b0;
    reg footless_in = 1'b0;
    reg sleep = 1'b0;
    reg sleep_b = 1'b1;
    wire footed_out, footless_out;
    realtime start;

    lbd_fbuf_1 footed (.X(footed_out), .CLK(clk), .A(footed_in), .SLEEP(sleep), .SLEEP_B(sleep_b));
    lbd_buf_1 footless (.X(footless_out), .CLK(clk), .A(footless_in), .SLEEP(sleep), .SLEEP_B(sleep_b));

    // Print the delay from the last stimulus to an output change, in ps
    task report(input [8*24-1:0] label, input value, input realtime from);
        $display("step %0s %b %0d", label, value, $rtoi((($realtime - from) * 1000.0) + 0.5));
    endtask

    initial begin
        // Precharge both cells, then raise the footed input while CLK is low
        #5 footed_in = 1'b1;

        // Evaluate through CLK, then precharge
        #5 start = $realtime; clk = 1'b1;
        @(footed_out) report("footed_clock_rise", footed_out, start);
        #5 start = $realtime; clk = 1'b0;
        @(footed_out) report("footed_clock_fall", footed_out, start);

        // Evaluate through the data input of each cell
        #5 footed_in = 1'b0;
        #5 clk = 1'b1;
        #5 start = $realtime; footed_in = 1'b1; footless_in = 1'b1;
        fork
            @(footed_out) report("footed_data_rise", footed_out, start);
            @(footless_out) report("footless_data_rise", footless_out, start);
        join

        // Drop the footless input during evaluate, which the model flags as x
        #5 start = $realtime; footless_in = 1'b0;
        @(footless_out) report("footless_data_fall", footless_out, start);
        #5 $finish;
    end
endmodule
