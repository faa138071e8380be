// ------------------------------------------------------------------------------
// chain.v  Two kit cells in a chain, a routed-netlist fixture
// ------------------------------------------------------------------------------

module chain (a,
    b,
    y);
 input a;
 input b;
 output y;

 wire n1;

 sg13g2_inv_1 u1 (.A(a),
    .Y(n1));
 sg13g2_nand2_1 u2 (.A(n1),
    .B(b),
    .Y(y));
endmodule
