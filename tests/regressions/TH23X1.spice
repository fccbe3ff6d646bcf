* TH23X1: fully static 2-of-3 NCL threshold gate with hysteresis. qb falls when two inputs are high (set
* A(B + C) + BC) and stays low while Q and any input are high (hold Q(A + B + C)); the pfet network is the
* series-parallel dual of the nfet one, so qb rises only when every input is low. Q = !qb. 20 devices.
.subckt TH23X1 A B C VGND VNB VPB VPWR Q
* set: A(B + C) + BC
XMNS1 qb A ns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS2 ns B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS3 ns C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS4 qb B nt VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS5 nt C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* hold: Q(A + B + C)
XMNH1 qb Q nh VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNH2 nh A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNH3 nh B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNH4 nh C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the dual: (A + BC)(B + C)(Q + ABC), from VPWR to qb
XMPA1 VPWR A pa VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPA2 VPWR B pb VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPA3 pb C pa VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB1 pa B pc VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB2 pa C pc VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPQ1 pc Q qb VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPQ2 pc A pd VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPQ3 pd B pe VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPQ4 pe C qb VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output
XMNO Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends TH23X1
