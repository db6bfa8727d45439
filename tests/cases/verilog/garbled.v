// Bench with a syntax error, kept to show that a broken bench fails
`timescale 1ns / 1ps

module bench;
    reg clk
    initial $display("step never %b", clk);
endmodule
