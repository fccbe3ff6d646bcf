* NAND2LVTX1: NAND2 in lvt devices at the tallest implanted finger of each row (n 0.685 um, p 1.03 um)
.subckt NAND2LVTX1 A B Y VGND VNB VPB VPWR
XNA Y A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.685 l=0.15
XNB N1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.685 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.03 l=0.35
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.03 l=0.35
.ends
