* DAND2X1 sizing runs, tt 1.80 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/DAND2X1.spice
.param vdd=1.8
.control
set num_threads=1
set corner = tt
.endc
.include dand2x1.inc
.end
