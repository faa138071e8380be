// Planted case: the carry ripples into the next carry's pass input A (rule 2).
module planted (a, a_n, b, b_n, ci, ci_n, co, co_n);
  input [1:0] a;
  input [1:0] a_n;
  input [1:0] b;
  input [1:0] b_n;
  input ci;
  input ci_n;
  output co;
  output co_n;
  wire carry;
  wire carry_n;
  dcvspg_fa_carry_x2 first (.A(a[0]), .A_N(a_n[0]), .B(b[0]), .B_N(b_n[0]), .CI(ci), .CI_N(ci_n), .Z(carry), .Z_N(carry_n));
  dcvspg_fa_carry_x2 second (.A(carry), .A_N(carry_n), .B(b[1]), .B_N(b_n[1]), .CI(a[1]), .CI_N(a_n[1]), .Z(co), .Z_N(co_n));
endmodule
