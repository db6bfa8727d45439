// Bench printing a step without a value, kept to show that a garbled line fails
`timescale 1ns / 1ps

module bench;
    initial begin
        $display("step precharge 0");
        $display("step evaluate");
    end
endmodule
