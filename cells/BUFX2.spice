* BUFX2: static buffer, an input inverter driving an output inverter of twice the drive of INVX1
.subckt BUFX2 A VGND VNB VPB VPWR X
* input inverter
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
* output inverter
XMN2 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=1.48 l=0.15
XMP2 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
.ends BUFX2
