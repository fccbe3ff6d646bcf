* RNCL2W211OF3X1: NCL threshold gate with active-low reset, threshold 2, weights A 2, B 1, C 1;
* Q = 0 on reset, 1 when A or both B and C are 1, 0 when all are 0, else held
.subckt RNCL2W211OF3X1 A B C RESET_B VGND VNB VPB VPWR Q
* precharge stack (NULL wave), reset pull-up and keeper
XMPA VPWR A pa VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB pa B pb VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPC pb C Z VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPR Z RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMPK Z Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.63
* evaluate network, A + B C, over the RESET_B foot
XMNA Z A sf VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNB Z B sb VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNBC sb C sf VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNF sf RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* hold-low path: Q in series with A, B or C, through the RESET_B foot
XMNQ Z Q hq VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMNHA hq A sf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHB hq B sf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHC hq C sf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XMPO Q Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMNO Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends RNCL2W211OF3X1
