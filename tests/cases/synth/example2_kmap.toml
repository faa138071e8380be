# ------------------------------------------------------------------------------
# example2_kmap.toml  Example 2, factored k-map form as read
# ------------------------------------------------------------------------------

# ebpass synth --vars A,B,C,D --minterms 4,5,6,7,9,12,13,14,15
[table]
variables = ["A", "B", "C", "D"]
minterms  = [4, 5, 6, 7, 9, 12, 13, 14, 15]

# printed C(B) + C'A(B) + A(B'(1) + BC'(D)), read in the only consistent placement
[cover]
function = "C(B) + C'A'(B) + A(B(1) + B'C'(D))"

[expect]
passed = true

[synth]
bts_transistors     = 6
bts_stack           = 3
minimal_transistors = 6
minimal_stack       = 3
minimal_proved      = true
