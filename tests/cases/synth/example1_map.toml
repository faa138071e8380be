# ------------------------------------------------------------------------------
# example1_map.toml  Example 1, the three-variable map
# ------------------------------------------------------------------------------

# ebpass synth --vars A,B,C --minterms 1,4,6,7
[table]
variables = ["A", "B", "C"]
minterms  = [1, 4, 6, 7]

# pass function of the paper, marks as printed
[cover]
function = "C'(A) + B(A) + B'C(A')"

[expect]
passed = true

[synth]
bts_transistors     = 4
bts_stack           = 2
minimal_transistors = 4
minimal_stack       = 2
minimal_proved      = true
