// ------------------------------------------------------------------------------
// comb_tb.v  Self-checking testbench of the one-inverter case
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module comb_tb;

    reg     a;
    wire    y;
    integer value;
    integer errors = 0;

    comb dut (.a(a), .y(y));

    // Watchdog
    initial begin
        #1000;
        $display("BENCH FAIL watchdog");
        $finish;
    end

    // Both input levels
    initial begin
        for (value = 0; value < 2; value = value + 1) begin
            a = value[0];
            #10;
            if (y !== ~a) begin
                errors = errors + 1;
                $display("MISMATCH a=%b: y=%b", a, y);
            end
        end

        if (errors == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
