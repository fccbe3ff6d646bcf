* NAND2X4: static 2-input NAND at four times the X1 drive, every device folded, Y = !(A & B)
.subckt NAND2X4 A B VGND VNB VPB VPWR Y
XMNA Y A na VNB sky130_fd_pr__nfet_01v8 w=2.96 l=0.15
XMNB na B VGND VNB sky130_fd_pr__nfet_01v8 w=2.96 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
.ends NAND2X4
