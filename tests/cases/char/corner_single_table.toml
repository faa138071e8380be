# a corner written as one table instead of an array of tables
[corner]
name    = "typ_test"
process = "tt"
vdd     = 1.2
temp    = 25
