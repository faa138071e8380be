# two corners of the plan tests
[[corner]]
name    = "typ_test"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "fast_test"
process = "ff"
vdd     = 1.32
temp    = -40
