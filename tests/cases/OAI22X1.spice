* OAI22X1: static or-and-invert, Y = !((A1 | A2) & (B1 | B2))
.subckt OAI22X1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMNA1 Y A1 nm VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNA2 Y A2 nm VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNB1 nm B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNB2 nm B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMPA1 VPWR A1 pa VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPA2 pa A2 Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB1 VPWR B1 pb VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB2 pb B2 Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends OAI22X1
