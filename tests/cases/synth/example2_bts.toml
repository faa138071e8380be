# ------------------------------------------------------------------------------
# example2_bts.toml  Example 2, BTS form of the paper
# ------------------------------------------------------------------------------

# ebpass synth --vars A,B,C,D --minterms 4,5,6,7,9,12,13,14,15
[table]
variables = ["A", "B", "C", "D"]
minterms  = [4, 5, 6, 7, 9, 12, 13, 14, 15]

# printed with every mark, and the source of the table
[cover]
function = "C(B) + C'(A'(B) + A(B(1) + B'(D)))"

[expect]
passed = true

[synth]
bts_transistors     = 6
bts_stack           = 3
minimal_transistors = 6
minimal_stack       = 3
minimal_proved      = true
