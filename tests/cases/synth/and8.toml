# ------------------------------------------------------------------------------
# and8.toml  Eight-input and, the largest size synth takes
# ------------------------------------------------------------------------------

# every zero needs a term of its own, so both forms tie
[table]
variables = ["A", "B", "C", "D", "E", "F", "G", "H"]
minterms  = [255]

[synth]
bts_transistors     = 14
bts_stack           = 7
minimal_transistors = 14
minimal_stack       = 7
minimal_proved      = true
