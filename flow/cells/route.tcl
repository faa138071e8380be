# ------------------------------------------------------------------------------
# route.tcl  One cell over its flipped copy, routed on Metal1 to Metal3
# ------------------------------------------------------------------------------

# CELL names the cell, CELL_LEF its view and SITE_LEF the site; the run writes into
# the working folder.
set cell      $::env(CELL)
set tech_lef  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

set_thread_count 1
read_lef $tech_lef
read_lef $::env(SITE_LEF)
read_lef $::env(CELL_LEF)

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

set master [[ord::get_db] findMaster $cell]
if {$master eq "NULL"} {
    error "no MACRO $cell in $::env(CELL_LEF)"
}
set pins {}
foreach term [$master getMTerms] {
    if {[$term getSigType] eq "SIGNAL"} {
        lappend pins [$term getName]
    }
}
set pins [lsort $pins]
if {[llength $pins] == 0} {
    error "$cell has no signal pin"
}

# each signal pin of both copies on one net, named after the pin
set connections {}
foreach pin $pins {
    lappend connections ".$pin\($pin\)"
}
set netlist [open pair.v w]
puts $netlist "module pair ([join $pins {, }]);"
puts $netlist "  inout [join $pins {, }];"
foreach copy {bottom top} {
    puts $netlist "  $cell $copy ([join $connections {, }]);"
}
puts $netlist "endmodule"
close $netlist

read_verilog pair.v
link_design pair

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

set width  [ord::dbu_to_microns [$master getWidth]]
set height [ord::dbu_to_microns [$master getHeight]]
initialize_floorplan -site ebpass_site \
    -die_area  [list 0 0 $width [expr {2 * $height}]] \
    -core_area [list 0 0 $width [expr {2 * $height}]]
source [file join [file dirname [info script]] .. tracks.tcl]

place_inst -name bottom -location [list 0 0]       -orientation R0 -status FIRM
place_inst -name top    -location [list 0 $height] -orientation MX -status FIRM

# ------------------------------------------------------------------------------
# Block pins
# ------------------------------------------------------------------------------

# Each block pin goes to the edge nearer its cell pin, on the free Metal3 track
# nearest the shared rail.
set block [ord::get_db_block]
set pitch 0.42
set rows  [expr {int(round(2 * $height / $pitch))}]
set middle [expr {$rows / 2}]
set order {}
for {set step 0} {$step < $rows} {incr step} {
    foreach track [list [expr {$middle - $step}] [expr {$middle + $step}]] {
        if {$track > 0 && $track < $rows && [lsearch $order $track] < 0} {
            lappend order $track
        }
    }
}
set free(left)  $order
set free(right) $order

foreach pin $pins {
    set term [[$block findInst bottom] findITerm $pin]
    set box  [$term getBBox]
    set x    [ord::dbu_to_microns [expr {([$box xMin] + [$box xMax]) / 2}]]
    set edge [expr {$x < $width / 2 ? "left" : "right"}]
    if {[llength $free($edge)] == 0} {
        set edge [expr {$edge eq "left" ? "right" : "left"}]
    }
    set track      [lindex $free($edge) 0]
    set free($edge) [lrange $free($edge) 1 end]
    set y [expr {$track * $pitch}]
    set at [expr {$edge eq "left" ? 0 : $width}]
    place_pin -pin_name $pin -layer Metal3 -location [list $at $y] \
        -pin_size {0.72 0.2} -force_to_die_boundary
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

set_routing_layers -signal Metal1-Metal3
global_route -congestion_report_file congestion.rpt
detailed_route -output_drc drc.rpt -or_seed 1 -verbose 1
write_def routed.def

set violations [detailed_route_num_drvs]
puts "route-cells $cell: $violations violations"
if {$violations != 0} {
    error "$cell ends detailed routing with $violations violations, see drc.rpt"
}
