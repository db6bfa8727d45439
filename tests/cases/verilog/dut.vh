// Cell under test, named by CELL, with its power pins where the model has them
    reg clk, a, sleep, sleep_b;
    wire x;

`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
`endif

    `CELL buffer (
        .X(x), .CLK(clk), .A(a), .SLEEP(sleep), .SLEEP_B(sleep_b)
`ifdef USE_POWER_PINS
        , .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
`endif
    );
