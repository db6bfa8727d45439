// Buffer model with delays of its own

`timescale 1ns / 1ps

module lbd_buf_1 (X, CLK, A, SLEEP, SLEEP_B);
    output X;
    input  CLK, A, SLEEP, SLEEP_B;

    assign X = A;

    specify
        (A => X) = (0.1, 0.1);
    endspecify

endmodule
