* INVX4: static inverter, four times the drive of INVX1
.subckt INVX4 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.96 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.48 l=0.15
.ends INVX4
