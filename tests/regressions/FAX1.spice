* FAX1: mirror full adder, CO = AB + CI(A + B) and S = A ^ B ^ CI. The carry stage drives cob = !CO, the sum
* stage sb = !(ABCI + cob(A + B + CI)), each a network and its mirror; output inverters give CO and S. 28 devices.
.subckt FAX1 A B CI VGND VNB VPB VPWR CO S
* carry: cob = !(AB + CI(A + B))
XMNC1 cob A nc1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNC2 nc1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNC3 cob CI nc2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNC4 nc2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNC5 nc2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPC1 cob A pc1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC2 pc1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC3 cob CI pc2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC4 pc2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC5 pc2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* sum: sb = !(A B CI + cob(A + B + CI))
XMNS1 sb A ns1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNS2 ns1 B ns2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNS3 ns2 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNS4 sb cob ns3 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNS5 ns3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNS6 ns3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNS7 ns3 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPS1 sb A ps1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS2 ps1 B ps2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS3 ps2 CI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS4 sb cob ps3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS5 ps3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS6 ps3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS7 ps3 CI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* outputs
XMNO1 CO cob VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO1 CO cob VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNO2 S sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO2 S sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends FAX1
