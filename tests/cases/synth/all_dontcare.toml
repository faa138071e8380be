# ------------------------------------------------------------------------------
# all_dontcare.toml  Function with every vector a don't-care
# ------------------------------------------------------------------------------

[table]
variables = ["A", "B"]
minterms  = []
dontcares = [0, 1, 2, 3]

[synth]
bts_transistors     = 0
bts_stack           = 0
minimal_transistors = 0
minimal_stack       = 0
minimal_proved      = true
