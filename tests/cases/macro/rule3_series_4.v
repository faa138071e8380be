// Planted case: 4 drive-1 dcvspg_xor2 cells in series through their pass inputs,
// 4 series devices from a to the last restored node (rule 3 allows 4).
module planted (a, a_n, b, b_n, y, y_n);
  input a;
  input a_n;
  input b;
  input b_n;
  output y;
  output y_n;
  wire x1;
  wire x1_n;
  wire x2;
  wire x2_n;
  wire x3;
  wire x3_n;
  wire z;
  wire z_n;
  dcvspg_xor2 stage1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Z(x1), .Z_N(x1_n));
  dcvspg_xor2 stage2 (.A(x1), .A_N(x1_n), .B(b), .B_N(b_n), .Z(x2), .Z_N(x2_n));
  dcvspg_xor2 stage3 (.A(x2), .A_N(x2_n), .B(b), .B_N(b_n), .Z(x3), .Z_N(x3_n));
  dcvspg_xor2 stage4 (.A(x3), .A_N(x3_n), .B(b), .B_N(b_n), .Z(z), .Z_N(z_n));
  dcvspg_xor2_x2 output_stage (.A(a), .A_N(a_n), .B(z), .B_N(z_n), .Z(y), .Z_N(y_n));
endmodule
