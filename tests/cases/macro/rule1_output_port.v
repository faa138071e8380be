// Planted case: a drive-1 dcvspg_fa_carry drives the ports co and co_n (rule 1).
module planted (a, a_n, b, b_n, ci, ci_n, co, co_n);
  input a;
  input a_n;
  input b;
  input b_n;
  input ci;
  input ci_n;
  output co;
  output co_n;
  dcvspg_fa_carry carry (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .CI(ci), .CI_N(ci_n), .Z(co), .Z_N(co_n));
endmodule
