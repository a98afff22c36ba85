module cml_buf_x1 (A, Y);
    input A;
    output Y;

    assign Y = A;

endmodule
