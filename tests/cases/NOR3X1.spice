* NOR3X1: static 3-input NOR, Y = !(A | B | C)
.subckt NOR3X1 A B C VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA VPWR A pa VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB pa B pb VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPC pb C Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends NOR3X1
