* NOR2X2: static 2-input NOR at twice the X1 drive, every device folded, Y = !(A | B)
.subckt NOR2X2 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMPA VPWR A pa VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
XMPB pa B Y VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
.ends NOR2X2
