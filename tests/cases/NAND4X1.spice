* NAND4X1: static 4-input NAND, a stack of four nfets in series, Y = !(A & B & C & D)
.subckt NAND4X1 A B C D VGND VNB VPB VPWR Y
XMNA Y A na VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNB na B nb VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNC nb C nc VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMND nc D VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
.ends NAND4X1
