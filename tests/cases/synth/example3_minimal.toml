# ------------------------------------------------------------------------------
# example3_minimal.toml  Example 3, minimal form of the paper as read
# ------------------------------------------------------------------------------

# ebpass synth --vars A,B,C,D --minterms 0,2,3,5,7,8,9,10,11,13,15
[table]
variables = ["A", "B", "C", "D"]
minterms  = [0, 2, 3, 5, 7, 8, 9, 10, 11, 13, 15]

# printed D'(B) + B(D) + AD(1) + A'BD(C), read in the only consistent placement
[cover]
function = "D'(B') + B(D) + AD(1) + A'B'D(C)"

[expect]
passed = true

[synth]
bts_transistors     = 6
bts_stack           = 3
minimal_transistors = 7
minimal_stack       = 3
minimal_proved      = true
