* NAND3X1: static 3-input NAND, Y = !(A & B & C)
.subckt NAND3X1 A B C VGND VNB VPB VPWR Y
XMNA Y A na VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNB na B nb VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNC nb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends NAND3X1
