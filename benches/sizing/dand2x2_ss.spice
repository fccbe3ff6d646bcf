* DAND2X2 sizing runs, ss 1.60 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
* make writes netlist.inc into the run folder, with the netlist and the estimate of its mode
.include netlist.inc
.param vdd=1.6
.control
set num_threads=1
set corner = ss
.endc
.include dand2x2.inc
.end
