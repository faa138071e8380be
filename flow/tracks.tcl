# ------------------------------------------------------------------------------
# tracks.tcl  Routing tracks on the ebpass cell grid
# ------------------------------------------------------------------------------

# The kit's technology LEF puts Metal2 half a pitch from every pin, so each run
# writes tracks from the core origin: horizontal layers on the 0.42 um row grid,
# vertical layers on the 0.48 um site centres.
set core   [[ord::get_db_block] getCoreArea]
set x0     [ord::dbu_to_microns [$core xMin]]
set y0     [ord::dbu_to_microns [$core yMin]]
set column [expr {$x0 + 0.24}]

foreach layer {Metal1 Metal2 Metal3 Metal4} {
    make_tracks $layer -x_offset $column -x_pitch 0.48 -y_offset $y0 -y_pitch 0.42
}
