# ------------------------------------------------------------------------------
# odb.tcl  Linked database of the inverter case, no layout
# ------------------------------------------------------------------------------

# Run from the project's root: openroad -no_init -exit tests/cases/crossings/odb.tcl

set case  tests/cases/crossings
set out   build/cases/crossings
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

read_lef     $cells/lef/sg13g2_tech.lef
read_lef     $cells/lef/sg13g2_stdcell.lef
read_liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $case/comb_synth.v
link_design  comb

file mkdir $out
write_db $out/comb.odb
