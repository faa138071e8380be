// ------------------------------------------------------------------------------
// pair.v  Three kit cells for the reference figure tests
// ------------------------------------------------------------------------------

module pair (a, b, y, z);
 input a;
 input b;
 output y;
 output z;

 wire n1;

 sg13g2_inv_1 u1 (.A(a), .Y(n1));
 sg13g2_inv_2 u2 (.A(n1), .Y(y));
 sg13g2_nand2_1 u3 (.A(n1), .B(b), .Y(z));
endmodule
