// Black cell under test, with its power pins where the model has them
    reg clk, gh, ph, gl, pl, sleep, sleep_b;
    wire g, p;

`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
`endif

    lbd_black_1 black (
        .G(g), .P(p), .CLK(clk), .GH(gh), .PH(ph), .GL(gl), .PL(pl),
        .SLEEP(sleep), .SLEEP_B(sleep_b)
`ifdef USE_POWER_PINS
        , .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
`endif
    );
