* AOI22X1: static and-or-invert, Y = !(A1 & A2 | B1 & B2)
.subckt AOI22X1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMNA1 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNB1 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNB2 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMPA1 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPA2 pm A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB1 Y B1 pm VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB2 Y B2 pm VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends AOI22X1
