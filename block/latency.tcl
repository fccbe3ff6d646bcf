# DATA-wave and NULL-wave latency from the inputs to the completion output, at every corner of
# the platform's Liberty, on the parasitics that OpenROAD estimates from the global routes
set corners {}
foreach lib [lsort [glob -nocomplain $platform/lib/galder_*.lib]] {
    lappend corners [string range [file rootname [file tail $lib]] 7 end]
}
if {[llength $corners] == 0} {
    error "no Liberty in $platform/lib"
}
define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner $platform/lib/galder_$corner.lib
}
source $platform/rc.tcl
estimate_parasitics -global_routing
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

set latency [open $results/latency.txt w]
foreach corner $corners {
    foreach {wave edge} {data rise null fall} {
        set ends [find_timing_paths -corner $corner -path_delay max -from [all_inputs] \
                      -${edge}_to [get_ports $completion] -unconstrained]
        if {[llength $ends] != 1} {
            error "no $edge path to $completion at $corner"
        }
        set path [[lindex $ends 0] path]
        set pins [$path pins]
        set from [get_full_name [lindex $pins end]]
        set gates [expr {([llength $pins] - 2) / 2}]
        puts $latency "$corner $wave [format %.1f [expr {[$path arrival] * 1e12}]] ps from $from through $gates cells"
    }
}
close $latency
