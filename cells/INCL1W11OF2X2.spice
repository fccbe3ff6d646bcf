* INCL1W11OF2X2: inverted 1-of-2 NCL gate, Q = !(A | B); the series pfets and the parallel lvt nfets
* are complementary, so Q is always driven and no keeper is needed
.subckt INCL1W11OF2X2 A B Q VGND VNB VPB VPWR
* pull-up, A over B
XMPA pa A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
XMPB Q B pa VPB sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
* pull-down in lvt
XMNA Q A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15
XMNB Q B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15
.ends INCL1W11OF2X2
