* three-input NOR, A at the top of the PMOS stack, sized for equal series resistance
.subckt fl_nor3_sized A B C VGND VNB VPB VPWR Y
XMPA Y A stack1 VPB sky130_fd_pr__pfet_01v8 w=3.57 l=0.15
XMPB stack1 B stack2 VPB sky130_fd_pr__pfet_01v8 w=3.57 l=0.15
XMPC stack2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=3.57 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends fl_nor3_sized
