// AND2 under test, with its power pins where the model has them
    reg clk, a, b, sleep, sleep_b;
    wire x;

`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
`endif

    lbd_and2_1 gate (
        .X(x), .CLK(clk), .A(a), .B(b), .SLEEP(sleep), .SLEEP_B(sleep_b)
`ifdef USE_POWER_PINS
        , .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
`endif
    );
