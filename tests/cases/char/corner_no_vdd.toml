# a corner without its supply voltage
[[corner]]
name    = "typ_test"
process = "tt"
temp    = 25
