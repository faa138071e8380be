# ------------------------------------------------------------------------------
# single_literal.toml  Function that is one complemented literal
# ------------------------------------------------------------------------------

[table]
variables = ["A", "B", "C"]
minterms  = [0, 1, 4, 5]

# a wire from B_N
[cover]
function = "(B')"

[expect]
passed = true

[synth]
bts_transistors     = 0
bts_stack           = 0
minimal_transistors = 0
minimal_stack       = 0
minimal_proved      = true
