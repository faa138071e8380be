# ------------------------------------------------------------------------------
# r5_dontcare_short.toml  Cover that joins C and C' on don't-cares
# ------------------------------------------------------------------------------

# ebpass synth --vars A,B,C --minterms 2,5 --dontcares 0,1,6,7
[table]
variables = ["A", "B", "C"]
minterms  = [2, 5]
dontcares = [0, 1, 6, 7]

# Correct on every care vector, but A and B both conduct at ABC = 110 and 111.
[cover]
function = "A(C) + B(C')"

[expect]
passed  = false
failing = [6, 7]

# the search must avoid the cover above
[synth]
bts_transistors     = 2
bts_stack           = 1
minimal_transistors = 2
minimal_stack       = 1
minimal_proved      = true
