// Footed and footless buffers with their supplies switched
`timescale 1ns / 1ps

module bench;
    reg clk, a, sleep, sleep_b, vpwr, vgnd;
    wire x_footed, x_footless;

    lbd_fbuf_1 footed (
        .X(x_footed), .CLK(clk), .A(a), .SLEEP(sleep), .SLEEP_B(sleep_b),
        .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
    );

    lbd_buf_1 footless (
        .X(x_footless), .CLK(clk), .A(a), .SLEEP(sleep), .SLEEP_B(sleep_b),
        .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
    );

    initial begin
        // Start unpowered in precharge
        clk = 0; a = 0; sleep = 0; sleep_b = 1; vpwr = 0; vgnd = 0;
        #1 $display("step footed_unpowered %b", x_footed);
        $display("step footless_unpowered %b", x_footless);

        // Power up in precharge
        vpwr = 1;
        #1 $display("step footed_powered %b", x_footed);
        $display("step footless_powered %b", x_footless);

        // Evaluate, then lift VGND
        clk = 1; a = 1;
        #1 $display("step footed_evaluate %b", x_footed);
        $display("step footless_evaluate %b", x_footless);
        vgnd = 1;
        #1 $display("step footed_ground_lifted %b", x_footed);
        $display("step footless_ground_lifted %b", x_footless);
        vgnd = 0;
        #1 $display("step footed_ground_restored %b", x_footed);
        $display("step footless_ground_restored %b", x_footless);
        $finish;
    end
endmodule
