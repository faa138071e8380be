// ------------------------------------------------------------------------------
// pair.v  Two dual-rail cells on paired ports, a routed-netlist fixture
// ------------------------------------------------------------------------------

module pair (a,
    a_n,
    b,
    b_n,
    s,
    s_n,
    y,
    y_n);
 input a;
 input a_n;
 input b;
 input b_n;
 input s;
 input s_n;
 output y;
 output y_n;

 wire x;
 wire x_n;

 dcvspg_xor2 u1 (.A(a),
    .A_N(a_n),
    .B(b),
    .B_N(b_n),
    .Z(x),
    .Z_N(x_n));
 dcvspg_mux2 u2 (.S(s),
    .S_N(s_n),
    .A(a),
    .A_N(a_n),
    .B(x),
    .B_N(x_n),
    .Z(y),
    .Z_N(y_n));
endmodule
