# ------------------------------------------------------------------------------
# route.tcl  Place and route of an ebpass block
# ------------------------------------------------------------------------------

set design  $::env(BLOCK_DESIGN)
set inputs  $::env(BLOCK_INPUTS)
set cells   $::env(BLOCK_CELLS)
set run     $::env(BLOCK_RUN)
set kit_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

set_thread_count 2

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_lef $kit_lef
read_lef $cells/ebpass_site.lef
foreach lef [lsort [glob $cells/dcvspg_*.lef $cells/dpl_*.lef]] {
    read_lef $lef
}
read_verilog $inputs/$design.v
link_design $design

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# tile size
set file [open $inputs/$design.json]
set tile [read $file]
close $file
if {![regexp {"width":\s*([0-9.]+)} $tile -> width]
    || ![regexp {"height":\s*([0-9.]+)} $tile -> height]
    || ![regexp {"rows":\s*([0-9]+)} $tile -> rows]} {
    error "no width, height or rows in $inputs/$design.json"
}

# Margins hold the supply ring and the pins. tracks.tcl starts every track at the
# core origin, so the left margin has no vertical track and the bottom margin no
# horizontal one.
set margin_x 3.84
set margin_y 3.36
set die_x    [expr {$width  + 2 * $margin_x}]
set die_y    [expr {$height + 2 * $margin_y}]

initialize_floorplan -site ebpass_site \
    -die_area  [list 0 0 $die_x $die_y] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $width}] [expr {$margin_y + $height}]]
source flow/tracks.tcl

# placement
source $inputs/${design}_place.tcl

# pins
# Pins face the core only, so none lands on the ring. The side pins also stay off
# the row edges, because each rail's via stack to the ring holds a Metal3 pad there
# and the left margin has no vertical track on which to pass it.
set exclude {}
foreach side {bottom top} {
    lappend exclude -exclude $side:0-$margin_x -exclude $side:[expr {$margin_x + $width}]-$die_x
}
for {set row 0} {$row <= $rows} {incr row} {
    set edge [expr {$margin_y + $row * 3.36}]
    set low  [expr {$row == 0     ? 0      : $edge - 0.3}]
    set high [expr {$row == $rows ? $die_y : $edge + 0.3}]
    lappend exclude -exclude left:$low-$high -exclude right:$low-$high
}
place_pins -hor_layers Metal3 -ver_layers Metal4 {*}$exclude
check_placement -verbose

# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Metal1 rails over the cells' own, to a Metal3 and Metal4 ring with its pins on Metal4
define_pdn_grid -name {block} -voltage_domains {CORE} -pins {Metal4}
add_pdn_ring -grid {block} -layers {Metal3 Metal4} -widths {0.8} -spacings {0.48} \
    -core_offsets {0.48}
add_pdn_stripe -grid {block} -layer {Metal1} -width {0.26} -followpins -extend_to_core_ring
add_pdn_connect -grid {block} -layers {Metal1 Metal4}
add_pdn_connect -grid {block} -layers {Metal3 Metal4}
pdngen

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

set_routing_layers -signal Metal1-Metal4

# The bottom row of global-routing cells takes in the margin, which has no
# horizontal track, so its overflow is left to the detailed router, whose own
# count decides the run.
global_route -congestion_iterations 50 -allow_congestion -verbose
detailed_route -or_seed 1 -output_drc $run/5_route_drc.rpt

set violations [detailed_route_num_drvs]
puts "violations $violations"

# Access points off the cell grid, in the cell's own um: Via1 belongs where a
# Metal2 track (x = 0.24 + k * 0.48) crosses a Metal1 track (y = k * 0.42)
set off 0
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        foreach point [$iterm getPrefAccessPoints] {
            lassign [$point getPoint] x y
            if {[$inst getOrient] eq "MX"} {
                set y [expr {[[$inst getMaster] getHeight] - $y}]
            }
            if {($x - 240) % 480 != 0 || $y % 420 != 0} {
                puts [format "off track %s %s/%s %s at %.3f %.3f" [[$inst getMaster] getName] \
                    [$inst getName] [[$iterm getMTerm] getName] [[$point getLayer] getName] \
                    [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]]
                incr off
            }
        }
    }
}
puts "access points off track $off"

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# figures of the routed block, one line each; the detailed router has printed
# the wire length and the vias
set block      [ord::get_db_block]
set die        [$block getDieArea]
set core       [$block getCoreArea]
set cell_area  0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set dbu2 [expr {double([$block getDbUnitsPerMicron]) ** 2}]
set core_area [expr {[$core dx] * [$core dy] / $dbu2}]
puts [format "block die %.2f x %.2f um" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
puts [format "block core %.2f x %.2f um, %.1f um2" [ord::dbu_to_microns [$core dx]] \
    [ord::dbu_to_microns [$core dy]] $core_area]
puts [format "block cells %d, %.1f um2, utilisation %.1f %%" [llength [$block getInsts]] \
    [expr {$cell_area / $dbu2}] [expr {100.0 * $cell_area / $dbu2 / $core_area}]]

write_db      $run/6_final.odb
write_def     $run/$design.def
write_verilog $run/$design.v
write_abstract_lef $run/$design.lef

if {$violations != 0} {
    puts "detailed routing left $violations violations"
    exit 1
}
