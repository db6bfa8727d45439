// Bench printing no steps, kept to show that an empty run fails
`timescale 1ns / 1ps

module bench;
    initial #1 $finish;
endmodule
