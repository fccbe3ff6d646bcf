* MAJ3X2: static majority at X2, X = A&B | C&(A | B), mirror network with folded inputs and an X2 output inverter
.subckt MAJ3X2 A B C VGND VNB VPB VPWR X
XMN1 xb A n1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMN3 xb C n2 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMP1 xb A p1 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMP3 xb C p2 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMN6 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP6 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends MAJ3X2
