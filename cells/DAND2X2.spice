* DAND2X2: footed domino AND2 of twice the drive of DAND2X1, X = CLK & A & B, keeper holding Z while CLK is high
.subckt DAND2X2 A B CLK VGND VNB VPB VPWR X
* precharge and keeper
XMPC Z CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPK Z X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.63
* evaluate stack, A at the top, foot at the bottom
XMNA Z A sa VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNB sa B sb VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNF sb CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* output inverter, skewed for X rising
XMPO X Z VPWR VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
XMNO X Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends DAND2X2
