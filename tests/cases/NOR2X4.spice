* NOR2X4: static 2-input NOR at four times the X1 drive, every device folded, Y = !(A | B)
.subckt NOR2X4 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.48 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1.48 l=0.15
XMPA VPWR A pa VPB sky130_fd_pr__pfet_01v8 w=4.48 l=0.15
XMPB pa B Y VPB sky130_fd_pr__pfet_01v8 w=4.48 l=0.15
.ends NOR2X4
