* DFFTX1: master-slave D flip-flop on the rising edge of CLK, Q = D sampled, with a transmission gate into
* each latch and a clocked inverter keeping each. D is buffered by an inverter first. 24 devices, 0.42 to 1.0 um.
.subckt DFFTX1 CLK D VGND VNB VPB VPWR Q
* clock: clkn = !CLK, clkp = CLK
XMNC1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNC2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* input: db = !D
XMND db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPD db D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: m = db through a transmission gate while CLK is low; mb = !m, kept while CLK is high
XMNT1 m clkn db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT1 m clkp db VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNM mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPM mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNK1 m clkp nk VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNK2 nk mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPK1 m clkn pk VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK2 pk mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave: s = mb through a transmission gate while CLK is high; sb = !s, kept while CLK is low
XMNT2 s clkp mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT2 s clkn mb VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNS sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPS sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNL1 s clkn nl VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNL2 nl sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPL1 s clkp pl VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPL2 pl sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output: Q = !sb
XMNQ Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQ Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends DFFTX1
