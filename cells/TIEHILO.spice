* TIEHILO: tie cell, HI = 1 and LO = 0, each output driven through a transistor so that no gate
* that it feeds is wired to a rail
.subckt TIEHILO HI LO VGND VNB VPB VPWR
* LO, held at 0, turns the pfet on and pulls HI up; HI, held at 1, turns the nfet on and pulls LO down
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends TIEHILO
