# ------------------------------------------------------------------------------
# constant_zero.toml  Function that is 0 on every vector
# ------------------------------------------------------------------------------

[table]
variables = ["A", "B", "C"]
minterms  = []

[synth]
bts_transistors     = 0
bts_stack           = 0
minimal_transistors = 0
minimal_stack       = 0
minimal_proved      = true
