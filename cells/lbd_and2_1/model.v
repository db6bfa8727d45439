// Footed domino AND2

`ifndef LBD_AND2_1_V
`define LBD_AND2_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module lbd_and2_1 (
    X      ,
    CLK    ,
    A      ,
    B      ,
    SLEEP  ,
    SLEEP_B
`ifdef USE_POWER_PINS
    ,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
`endif
);

    // Module ports
    output X      ;
    input  CLK    ;
    input  A      ;
    input  B      ;
    input  SLEEP  ;
    input  SLEEP_B;

`ifdef USE_POWER_PINS
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;
`else
    supply1 VPWR  ;
    supply0 VGND  ;
    supply1 VPB   ;
    supply0 VNB   ;
`endif

    // Output as held by the dynamic node
    reg held;

    // Pull-down of the evaluate stack; a low input cuts it whatever the other is
    wire pull = A & B;

    // The node is unknown at power-up, so X waits for the first precharge
    initial held = 1'bx;

    // Follow precharge and evaluation
    always @(CLK or pull or SLEEP or SLEEP_B or VPWR or VGND) begin
        // Keep x from sleep until the next precharge, because the node wakes discharged
        if (SLEEP !== 1'b0 || SLEEP_B !== 1'b1 || VPWR !== 1'b1 || VGND !== 1'b0)
            held = 1'bx;
        else if (CLK === 1'b0)
            held = 1'b0;
        else if (CLK !== 1'b1)
            held = 1'bx;
        else if (pull === 1'b1)
            held = (held === 1'bx) ? 1'bx : 1'b1;
        else if (pull === 1'b0)
            // Flag a fall after discharge as x, because the silicon still holds 1
            held = (held === 1'b0) ? 1'b0 : 1'bx;
        else
            held = 1'bx;
    end

    assign X = held;

endmodule
`endcelldefine

`default_nettype wire
`endif  // LBD_AND2_1_V
