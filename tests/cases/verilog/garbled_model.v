// Cell model with a syntax error, kept to show that a broken model fails to read
module lbd_garbled_1 (X, A);
    output X;
    input A;
    assign X = A
endmodule
