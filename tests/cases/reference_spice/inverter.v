// ------------------------------------------------------------------------------
// inverter.v  One kit inverter on a known load, a routed-netlist fixture
// ------------------------------------------------------------------------------

module inverter (a,
    y);
 input a;
 output y;

 sg13g2_inv_1 u1 (.A(a),
    .Y(y));
endmodule
