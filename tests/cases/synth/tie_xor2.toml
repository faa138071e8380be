# ------------------------------------------------------------------------------
# tie_xor2.toml  Exclusive-or, on which both forms tie
# ------------------------------------------------------------------------------

[table]
variables = ["A", "B"]
minterms  = [1, 2]

# the network of dcvspg_xor2
[cover]
function = "B'(A) + B(A')"

[expect]
passed = true

[synth]
bts_transistors     = 2
bts_stack           = 1
minimal_transistors = 2
minimal_stack       = 1
minimal_proved      = true
