# ------------------------------------------------------------------------------
# comb.toml  One-inverter block timed against a virtual clock
# ------------------------------------------------------------------------------

kind   = "block"
kit    = "ihp-sg13g2"
cells  = 1
design = "tests/cases/crossings/comb.json"

# Netlist linked into a database without layout (odb.tcl)
[files]
synth = "tests/cases/crossings/comb_synth.v"
odb   = "build/cases/crossings/comb.odb"

[[timing.clock]]
name           = "*"
period_ns      = 2.0
uncertainty_ns = [0.02, 0.05]

[[timing.port]]
name      = "*"
input_ns  = [0.0, 0.0]
output_ns = [0.0, 0.0]
driver    = "sg13g2_buf_4"
load_ff   = 5
against   = "pin"
