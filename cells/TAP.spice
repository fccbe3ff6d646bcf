* TAP: ntap to VPWR and ptap to VGND, one site
.subckt TAP VGND VPWR
.ends TAP
