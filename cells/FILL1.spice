* FILL1: filler, one site of rails and wells with no device
.subckt FILL1 VGND VPWR
.ends FILL1
