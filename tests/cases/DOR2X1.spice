* DOR2X1: footed domino OR2, X = CLK & (A | B), keeper holding Z while CLK is high
.subckt DOR2X1 A B CLK VGND VNB VPB VPWR X
* precharge and keeper
XMPC Z CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK Z X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* evaluate network: A and B in parallel over the foot
XMNA Z A sf VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMNB Z B sf VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMNF sf CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* output inverter, skewed for X rising
XMPO X Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMNO X Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends DOR2X1
