# a corner whose supply voltage is not a number
[[corner]]
name    = "typ_test"
process = "tt"
vdd     = "high"
temp    = 25
