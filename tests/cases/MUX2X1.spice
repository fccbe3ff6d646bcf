* MUX2X1: static 2-to-1 multiplexer, Y = S ? B : A, with the select and the output inverted inside
.subckt MUX2X1 A B S VGND VNB VPB VPWR Y
* select inverter
XMNS SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* and-or-invert: YN = !(A & SN | B & S)
XMN1 YN A n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 n1 SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN3 YN B n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN4 n2 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP1 pm A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 pm SN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 YN B pm VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP4 YN S pm VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
* output inverter
XMNO Y YN VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMPO Y YN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends MUX2X1
