// Footed domino black cell

`ifndef LBD_BLACK_1_V
`define LBD_BLACK_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module lbd_black_1 (
    G      ,
    P      ,
    CLK    ,
    GH     ,
    PH     ,
    GL     ,
    PL     ,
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
    output G      ;
    output P      ;
    input  CLK    ;
    input  GH     ;
    input  PH     ;
    input  GL     ;
    input  PL     ;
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

    // Outputs as held by the two dynamic nodes
    reg held_g;
    reg held_p;

    // Pull-downs of the evaluate stacks; an input that cuts a stack decides it alone
    wire pull_g = GH | (PH & GL);
    wire pull_p = PH & PL;

    // Both nodes are unknown at power-up, so the outputs wait for the first precharge
    initial begin
        held_g = 1'bx;
        held_p = 1'bx;
    end

    // Give the next value of one half from its pull-down and its last value
    function next;
        input pull;
        input held;
        begin
            if (pull === 1'b1)
                next = (held === 1'bx) ? 1'bx : 1'b1;
            else if (pull === 1'b0)
                // Flag a fall after discharge as x, because the silicon still holds 1
                next = (held === 1'b0) ? 1'b0 : 1'bx;
            else
                next = 1'bx;
        end
    endfunction

    // Follow precharge and evaluation of both halves
    always @(CLK or pull_g or pull_p or SLEEP or SLEEP_B or VPWR or VGND) begin
        // Keep x from sleep until the next precharge, because the nodes wake discharged
        if (SLEEP !== 1'b0 || SLEEP_B !== 1'b1 || VPWR !== 1'b1 || VGND !== 1'b0) begin
            held_g = 1'bx;
            held_p = 1'bx;
        end else if (CLK === 1'b0) begin
            held_g = 1'b0;
            held_p = 1'b0;
        end else if (CLK !== 1'b1) begin
            held_g = 1'bx;
            held_p = 1'bx;
        end else begin
            held_g = next(pull_g, held_g);
            held_p = next(pull_p, held_p);
        end
    end

    assign G = held_g;
    assign P = held_p;

endmodule
`endcelldefine

`default_nettype wire
`endif  // LBD_BLACK_1_V
