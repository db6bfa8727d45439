// Buffer model without a timescale

module lbd_buf_1 (X, CLK, A, SLEEP, SLEEP_B);
    output X;
    input  CLK, A, SLEEP, SLEEP_B;

    assign X = A;

endmodule
