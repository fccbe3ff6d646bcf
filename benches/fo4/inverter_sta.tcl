# FO4 delay of an inverter from its Liberty through OpenSTA: a driver of the same cell feeds the cell
# under test and three more of it, and the cell under test drives four
set run $::env(FO4_RUN)
set label $::env(FO4_LABEL)
set liberty $::env(FO4_LIBERTY)
set cell $::env(FO4_CELL)
file mkdir $run

set path [file join $run $label.v]
set file [open $path w]
puts $file "module fo4 (in, out);\n  input in;\n  output out;\n  wire n1;"
puts $file "  $cell drv (.A(in), .Y(n1));"
puts $file "  $cell dut (.A(n1), .Y(out));"
foreach name {s1 s2 s3} {
    puts $file "  $cell $name (.A(n1), .Y());"
}
foreach name {l1 l2 l3 l4} {
    puts $file "  $cell $name (.A(out), .Y());"
}
puts $file "endmodule"
close $file

read_liberty $liberty
read_verilog $path
link_design fo4
set_input_transition 0.05 [get_ports in]
with_output_to_variable text {
    report_dcalc -from dut/A -to dut/Y -digits 5
}
set arcs [regexp -all -inline {A ([v^]) -> Y ([v^])} $text]
set delays [regexp -all -inline {Delay = ([0-9.]+)} $text]
if {[llength $arcs] != 6 || [llength $delays] != 4} {
    error "$label: expected a rise and a fall arc of $cell, found [expr {[llength $arcs] / 3}] arcs and [expr {[llength $delays] / 2}] delays"
}
foreach {whole into out} $arcs {whole delay} $delays {
    set edge($out) $delay
}
if {![info exists edge(^)] || ![info exists edge(v)]} {
    error "$label: $cell has no arc for one edge of Y"
}
puts [format "fo4 %s %s rise %.1f ps fall %.1f ps mean %.1f ps" $label $cell \
          [expr {$edge(^) * 1000}] [expr {$edge(v) * 1000}] [expr {($edge(^) + $edge(v)) * 500}]]
