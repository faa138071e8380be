// ------------------------------------------------------------------------------
// lu8_tb.v  Self-checking testbench of the lu8 slice
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module lu8_tb;

    reg  [7:0] a;
    reg  [7:0] b;
    reg        ci;
    reg        sub;
    reg        m;
    reg        s0;
    reg        s1;
    wire [7:0] y;
    wire       co;

    real    period_ns;
    reg     [31:0] seed;
    reg     [31:0] random_state;
    reg     [255:0] test;
    // Counts start at their declarations: Verilator loses a task's updates to a
    // variable that the calling initial block also assigns
    integer checked = 0;
    integer errors  = 0;
    integer code;
    integer vector;
    integer samples;

    // Device under test; the macro's gate-level netlist has the wrapper's name
`ifdef LU8_DUAL
    wire [7:0] y_n;
    wire       co_n;

    lu8_dual dut (
        .a(a), .a_n(~a), .b(b), .b_n(~b), .ci(ci), .ci_n(~ci), .sub(sub), .sub_n(~sub),
        .m(m), .m_n(~m), .s0(s0), .s0_n(~s0), .s1(s1), .s1_n(~s1),
        .y(y), .y_n(y_n), .co(co), .co_n(co_n)
    );
`else
    lu8 dut (
        .a(a), .b(b), .ci(ci), .sub(sub), .m(m), .s0(s0), .s1(s1), .y(y), .co(co)
    );
`endif

    // Model: the function table, {co, y}
    function [8:0] model;
        input [7:0] a_in;
        input [7:0] b_in;
        input       ci_in;
        input       sub_in;
        input       m_in;
        input       s0_in;
        input       s1_in;
        reg   [3:0] row;
        reg   [7:0] logic_result;
        reg   [8:0] sum;
        begin
            // Output bit for a b = 11, 10, 01, 00
            case ({s0_in, s1_in})
                2'b00: row = 4'b0110;
                2'b01: row = 4'b1110;
                2'b10: row = 4'b0111;
                2'b11: row = 4'b0000;
            endcase
            logic_result = ({8{row[3]}} &  a_in &  b_in) | ({8{row[2]}} &  a_in & ~b_in)
                         | ({8{row[1]}} & ~a_in &  b_in) | ({8{row[0]}} & ~a_in & ~b_in);
            sum = {1'b0, a_in} + {1'b0, b_in ^ {8{sub_in}}} + {8'd0, ci_in};
            model = {sum[8], m_in ? sum[7:0] : logic_result};
        end
    endfunction

    // Fixed-seed xorshift, the same sequence in every simulator
    function [31:0] next_random;
        input [31:0] state;
        reg   [31:0] value;
        begin
            value = state ^ (state << 13);
            value = value ^ (value >> 17);
            next_random = value ^ (value << 5);
        end
    endfunction

    task check_vector;
        reg [8:0] expected;
        begin
            #(period_ns / 2.0);
            expected = model(a, b, ci, sub, m, s0, s1);
            checked = checked + 1;
            if ({co, y} !== expected) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("MISMATCH s0=%b s1=%b m=%b sub=%b ci=%b a=%h b=%h: y=%h co=%b, expected y=%h co=%b",
                             s0, s1, m, sub, ci, a, b, y, co, expected[7:0], expected[8]);
            end
`ifdef LU8_DUAL
            if (y_n !== ~y || co_n !== ~co) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("MISMATCH complement s0=%b s1=%b m=%b sub=%b ci=%b a=%h b=%h: y_n=%h co_n=%b",
                             s0, s1, m, sub, ci, a, b, y_n, co_n);
            end
`endif
            #(period_ns / 2.0);
        end
    endtask

    // Every a, b and ci on one select code
    task exhaustive;
        input [3:0] select;
        integer operands;
        begin
            {s0, s1, m, sub} = select;
            for (operands = 0; operands < (1 << 17); operands = operands + 1) begin
                {ci, a, b} = operands[16:0];
                check_vector;
            end
        end
    endtask

    // Random a, b and ci on one select code
    task sampled;
        input [3:0]   select;
        input integer count;
        integer index;
        begin
            {s0, s1, m, sub} = select;
            for (index = 0; index < count; index = index + 1) begin
                random_state = next_random(random_state);
                {ci, a, b} = random_state[16:0];
                check_vector;
            end
        end
    endtask

    // Watchdog
    initial begin
        #5_000_000;
        $display("BENCH FAIL watchdog");
        $finish;
    end

    initial begin
        period_ns = 2.0;
        seed      = 32'd1;
        samples   = 4096;
        if (!$value$plusargs("test=%s", test))
            test = "all";
        if ($value$plusargs("period_ns=%f", period_ns)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("samples=%d", samples)) ;
        random_state = (seed == 0) ? 32'h2545f491 : seed;
        {a, b, ci, sub, m, s0, s1} = 0;

        // Adder: every code with m = 1
        if (test == "adder" || test == "all")
            for (code = 0; code < 16; code = code + 1)
                if (code[1])
                    exhaustive(code[3:0]);

        // Logic unit: XOR codes in full, the others sampled
        if (test == "logic" || test == "all")
            for (code = 0; code < 16; code = code + 1)
                if (!code[1]) begin
                    if (code[3:2] == 2'b00)
                        exhaustive(code[3:0]);
                    else
                        sampled(code[3:0], samples);
                end

        // Workload: random operands on random codes, for power
        if (test == "workload")
            for (vector = 0; vector < samples; vector = vector + 1) begin
                random_state = next_random(random_state);
                {s0, s1, m, sub, ci} = random_state[31:27];
                random_state = next_random(random_state);
                {a, b} = random_state[15:0];
                check_vector;
            end

        $display("checked %0d vectors, %0d errors", checked, errors);
        if (checked > 0 && errors == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
