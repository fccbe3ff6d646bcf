# plain OpenROAD flow for a hand-written Galder block; the netlist is kept exactly as written
set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)
source $::env(BLOCK_CONFIG)
source $platform/template.tcl
set started [clock milliseconds]

read_lef $platform/galder.tlef
foreach lef [lsort [glob $platform/lef/*.lef]] {
    read_lef $lef
}
read_verilog $netlist
link_design $design

# global_connect skips dont_touch instances, so supplies are tied first
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_dont_touch [get_cells *]

# floorplan
initialize_floorplan -utilization $utilisation -aspect_ratio $aspect_ratio \
    -core_space $core_space -site $::galder::site
source $platform/tracks.tcl
source $platform/tapcell.tcl
global_connect
source $platform/pdn.tcl
place_pins -hor_layers met3 -ver_layers met2

# placement: no timing, no buffering, no resizing
global_placement -density $place_density -skip_io
detailed_placement
filler_placement $fill_cells
global_connect
check_placement -verbose
write_db $results/3_place.odb

# routing
set_global_routing_layer_adjustment met1-met4 0.2
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $results/5_route_drc.rpt -droute_end_iter 64
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    puts stderr "detailed routing left $violations violations"
    exit 1
}

write_db $results/6_final.odb
write_def $results/6_final.def
write_verilog $results/6_final.v

# block figures
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set cell_area 0.0
set cells 0
set taps 0
set fill 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getName] == "TAP"} {
        incr taps
    } elseif {[lsearch -exact $fill_cells [$master getName]] >= 0} {
        incr fill
    } else {
        incr cells
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set report [open $results/block.txt w]
puts $report "die_um [format %.3f [expr {double([$die dx]) / $dbu}]] [format %.3f [expr {double([$die dy]) / $dbu}]]"
puts $report "core_um [format %.3f [expr {double([$core dx]) / $dbu}]] [format %.3f [expr {double([$core dy]) / $dbu}]]"
puts $report "rows [llength [$block getRows]]"
puts $report "cells $cells"
puts $report "taps $taps"
puts $report "fill $fill"
puts $report "cell_area_um2 [format %.3f $cell_area]"
puts $report "utilisation [format %.4f [expr {$cell_area / $core_area}]]"
puts $report "seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
close $report

# timing is read only now, so that no step before it can act on it
source [file join [file dirname [info script]] latency.tcl]
