* RNCL2W11OF2X1: 2-of-2 NCL gate with active-low reset; Q = 0 on reset, 1 when A and B, 0 when neither, else held
.subckt RNCL2W11OF2X1 A B RESET_B VGND VNB VPB VPWR Q
* precharge stack (NULL wave), reset pull-up and keeper
XMPA VPWR A pa VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB pa B Z VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPR Z RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMPK Z Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.63
* evaluate stack over the RESET_B foot
XMNA Z A sa VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNB sa B sf VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNF sf RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* hold-low path: Q in series with A or B, through the RESET_B foot
XMNQ Z Q hq VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMNHA hq A sf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHB hq B sf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XMPO Q Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMNO Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends RNCL2W11OF2X1
