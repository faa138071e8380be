// ------------------------------------------------------------------------------
// pair_tb.v  Toggle testbench of the pair fixture for the energy tests
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

// Named lu8_tb with instance dut, so that tb/lu8_dump.v dumps it unchanged
module lu8_tb;

    reg     a;
    reg     b;
    wire    y;
    wire    z;
    reg     [255:0] test;
    integer samples;
    integer vector;
    integer checked;
    integer errors;

    pair dut (.a(a), .b(b), .y(y), .z(z));

    // Only b toggles, because a held low keeps n1 high and z follows b
    initial begin
        samples = 16;
        checked = 0;
        errors  = 0;
        if (!$value$plusargs("test=%s", test))
            test = "workload";
        if ($value$plusargs("samples=%d", samples)) ;
        a = 1'b0;
        b = 1'b0;
        for (vector = 0; vector < samples; vector = vector + 1) begin
            b = vector[0];
            #1.0;
            checked = checked + 1;
            if (z !== ~b || y !== 1'b0)
                errors = errors + 1;
            #1.0;
        end

        $display("checked %0d vectors, %0d errors", checked, errors);
        if (test == "fail")
            $display("BENCH FAIL");
        else if (test == "silent")
            $display("no verdict");
        else if (errors == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
