* XOR2X1: static exclusive OR with both inputs inverted inside, Y = !(A & B | AN & BN)
.subckt XOR2X1 A B VGND VNB VPB VPWR Y
* input inverters
XMNIA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPIA AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMNIB BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPIB BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* and-or-invert of the true and inverted pairs
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN3 Y AN n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN4 n2 BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP1 pm A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 pm B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 Y AN pm VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP4 Y BN pm VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends XOR2X1
