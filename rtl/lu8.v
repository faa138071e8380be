// ------------------------------------------------------------------------------
// lu8.v  Eight-bit logic unit and adder slice
// ------------------------------------------------------------------------------

module lu8 (
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    input        sub,
    input        m,
    input        s0,
    input        s1,
    output [7:0] y,
    output       co
);

    wire [8:0] sum;
    reg  [7:0] logic_result;

    // Adder
    assign sum = {1'b0, a} + {1'b0, b ^ {8{sub}}} + {8'd0, ci};

    // Logic unit
    always @* begin
        case ({s0, s1})
            2'b00:   logic_result = a ^ b;
            2'b01:   logic_result = a | b;
            2'b10:   logic_result = ~(a & b);
            default: logic_result = 8'd0;
        endcase
    end

    assign y  = m ? sum[7:0] : logic_result;
    assign co = sum[8];

endmodule
