// A small block for the damaged-LEF test: a chain of inverters.
module jb_block_inv (input a, output y);
    wire n1, n2;
    jb_inv_x1 u1 (.A(a), .Y(n1));
    jb_inv_x2 u2 (.A(n1), .Y(n2));
    jb_inv_x1 u3 (.A(n2), .Y(y));
endmodule
