* BRIDGE5X1: static gate on a bridge network, which is not series-parallel,
* Y = !(A & B | C & D | A & E & D | C & E & B); the pull-up is the bridge's dual, again a bridge
.subckt BRIDGE5X1 A B C D E VGND VNB VPB VPWR Y
* pull-down: A and C from Y, B and D to VGND, E across the middle
XMNA Y A nx VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNC Y C nw VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNB nx B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMND nw D VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNE nx E nw VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* pull-up: A and B from VPWR, C and D to Y, E across the middle
XMPA VPWR A pu VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB VPWR B pv VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPC pu C Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPD pv D Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPE pu E pv VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends BRIDGE5X1
