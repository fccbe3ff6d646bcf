* SNCL3W211OF3X1: NCL threshold gate with active-high set, threshold 3, weights A 2, B 1, C 1;
* Q = 1 on set, 1 when A and one of B and C are 1, 0 when all are 0, else held
.subckt SNCL3W211OF3X1 A B C SET VGND VNB VPB VPWR Q
* precharge stack (NULL wave), cut off by SET, and keeper
XMPS VPWR SET ps VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPA ps A pa VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB pa B pb VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPC pb C Z VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPK Z Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.63
* set pull-down and evaluate network, A (B + C)
XMNS Z SET VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNA Z A sa VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNAB sa B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNAC sa C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* hold-low path: Q in series with A, B or C
XMNQ Z Q hq VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMNHA hq A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHB hq B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHC hq C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XMPO Q Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
XMNO Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends SNCL3W211OF3X1
