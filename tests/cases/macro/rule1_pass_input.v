// Planted case: a drive-1 dcvspg_xor2 output reaches a pass input (rule 1).
module planted (a, a_n, b, b_n, s, s_n, y, y_n);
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
  dcvspg_xor2 first (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Z(x), .Z_N(x_n));
  dcvspg_mux2_x2 second (.S(s), .S_N(s_n), .A(x), .A_N(x_n), .B(b), .B_N(b_n), .Z(y), .Z_N(y_n));
endmodule
