* DFFX1: master-slave D flip-flop on the rising edge of CLK, Q = D sampled. Two latches of clocked inverters
* and a transmission gate: the master's input stage and its keeper are clocked inverters, the slave takes the
* master through a transmission gate and keeps with a clocked inverter. 24 devices, 0.42 to 1.0 um.
.subckt DFFX1 CLK D VGND VNB VPB VPWR Q
* clock: clkn = !CLK, clkp = CLK
XMNC1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNC2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master input: m = !D while CLK is low
XMNI1 m clkn ni VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNI2 ni D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI1 m clkp pi VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMPI2 pi D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: mb = !m, kept by a clocked inverter while CLK is high
XMNM mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPM mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNK1 m clkp nk VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNK2 nk mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPK1 m clkn pk VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK2 pk mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave: s = mb through a transmission gate while CLK is high
XMNT s clkp mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT s clkn mb VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave: sb = !s, kept by a clocked inverter while CLK is low
XMNS sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNL1 s clkn nl VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNL2 nl sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPL1 s clkp pl VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPL2 pl sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output: Q = !sb
XMNQ Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQ Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends DFFX1
