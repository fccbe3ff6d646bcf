* OAI21X2: static or-and-invert at twice the X1 drive, every device folded, Y = !((A1 | A2) & B1)
.subckt OAI21X2 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 nm A1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.48 l=0.15
XMNA2 nm A2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.48 l=0.15
XMNB1 Y B1 nm VNB sky130_fd_pr__nfet_01v8 w=1.48 l=0.15
XMPA1 VPWR A1 pa VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
XMPA2 pa A2 Y VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends OAI21X2
