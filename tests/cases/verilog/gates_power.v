// Footed AND2 and black cell with their supplies switched
`timescale 1ns / 1ps

module bench;
    reg clk, data, sleep, sleep_b, vpwr, vgnd;
    wire x, g, p;

    lbd_and2_1 gate (
        .X(x), .CLK(clk), .A(data), .B(data), .SLEEP(sleep), .SLEEP_B(sleep_b),
        .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
    );

    lbd_black_1 black (
        .G(g), .P(p), .CLK(clk), .GH(data), .PH(data), .GL(data), .PL(data),
        .SLEEP(sleep), .SLEEP_B(sleep_b), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
    );

    initial begin
        // Start unpowered in precharge
        clk = 0; data = 0; sleep = 0; sleep_b = 1; vpwr = 0; vgnd = 0;
        #1 $display("step and2_unpowered %b", x);
        $display("step black_unpowered_g %b", g);
        $display("step black_unpowered_p %b", p);

        // Power up in precharge, then evaluate
        vpwr = 1;
        #1 $display("step and2_powered %b", x);
        $display("step black_powered_g %b", g);
        clk = 1; data = 1;
        #1 $display("step and2_evaluate %b", x);
        $display("step black_evaluate_g %b", g);
        $display("step black_evaluate_p %b", p);

        // Lift VGND
        vgnd = 1;
        #1 $display("step and2_ground_lifted %b", x);
        $display("step black_ground_lifted_g %b", g);
        $display("step black_ground_lifted_p %b", p);
        $finish;
    end
endmodule
