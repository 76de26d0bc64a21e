* three-input NAND, A at the top of the NMOS stack, sized for equal series resistance
.subckt fl_nand3_sized A B C VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.19 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.19 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.19 l=0.15
XMNA Y A stack1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMNB stack1 B stack2 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMNC stack2 C VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends fl_nand3_sized
