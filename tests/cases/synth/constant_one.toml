# ------------------------------------------------------------------------------
# constant_one.toml  Function that is 1 on every vector
# ------------------------------------------------------------------------------

[table]
variables = ["A", "B", "C"]
minterms  = [0, 1, 2, 3, 4, 5, 6, 7]

[synth]
bts_transistors     = 0
bts_stack           = 0
minimal_transistors = 0
minimal_stack       = 0
minimal_proved      = true
