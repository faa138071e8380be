# a corner of a process the kit does not model
[[corner]]
name    = "typ_test"
process = "nokit"
vdd     = 1.2
temp    = 25
