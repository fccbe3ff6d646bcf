* OAI22X2: static or-and-invert at X2 with folded inputs, Y = !((A1 | A2) & (B1 | B2))
.subckt OAI22X2 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN1 Y A1 n VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMN2 Y A2 n VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMN3 n B1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMN4 n B2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMP3 Y B1 p2 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMP4 p2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends OAI22X2
