* AND2MVX1: static AND2 with a low-threshold NAND and a standard output inverter,
* so that lvt and standard devices share each diffusion row; X = A & B
.subckt AND2MVX1 A B VGND VNB VPB VPWR X
* lvt NAND2; the lvt pfet's length floor is 0.35 um
XMNA Y A na VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNB na B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
* standard output inverter
XMNO X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMPO X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends AND2MVX1
