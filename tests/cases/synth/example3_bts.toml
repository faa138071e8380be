# ------------------------------------------------------------------------------
# example3_bts.toml  Example 3, BTS form of the paper as read
# ------------------------------------------------------------------------------

# ebpass synth --vars A,B,C,D --minterms 0,2,3,5,7,8,9,10,11,13,15
[table]
variables = ["A", "B", "C", "D"]
minterms  = [0, 2, 3, 5, 7, 8, 9, 10, 11, 13, 15]

# printed D'(B) + D(A'(1) + A'(B'(C) + B(1))), read in the only consistent placement
[cover]
function = "D'(B') + D(A(1) + A'(B'(C) + B(1)))"

[expect]
passed = true

[synth]
bts_transistors     = 6
bts_stack           = 3
minimal_transistors = 7
minimal_stack       = 3
minimal_proved      = true
