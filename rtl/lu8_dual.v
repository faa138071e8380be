// ------------------------------------------------------------------------------
// lu8_dual.v  lu8 with complement ports for the dual-rail macro
// ------------------------------------------------------------------------------

module lu8_dual (
    input  [7:0] a,
    input  [7:0] a_n,
    input  [7:0] b,
    input  [7:0] b_n,
    input        ci,
    input        ci_n,
    input        sub,
    input        sub_n,
    input        m,
    input        m_n,
    input        s0,
    input        s0_n,
    input        s1,
    input        s1_n,
    output [7:0] y,
    output [7:0] y_n,
    output       co,
    output       co_n
);

    wire [7:0] y_true;
    wire       co_true;
    wire       legal;

    lu8 core (
        .a  (a),
        .b  (b),
        .ci (ci),
        .sub(sub),
        .m  (m),
        .s0 (s0),
        .s1 (s1),
        .y  (y_true),
        .co (co_true)
    );

    // Both rails of a pair equal is no input of the cells: the outputs go unknown
    assign legal = (&(a ^ a_n)) & (&(b ^ b_n)) & (ci ^ ci_n) & (sub ^ sub_n)
                 & (m ^ m_n) & (s0 ^ s0_n) & (s1 ^ s1_n);

    assign y    = legal ? y_true  : 8'bx;
    assign y_n  = legal ? ~y_true : 8'bx;
    assign co   = legal ? co_true  : 1'bx;
    assign co_n = legal ? ~co_true : 1'bx;

endmodule
