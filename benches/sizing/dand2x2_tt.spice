* DAND2X2 sizing runs, tt 1.80 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* make writes netlist.inc into the run folder, with the netlist and the estimate of its mode
.include netlist.inc
.param vdd=1.8
.control
set num_threads=1
set corner = tt
.endc
.include dand2x2.inc
.end
