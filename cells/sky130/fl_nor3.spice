* three-input NOR, A at the top of the PMOS stack, minimum devices
.subckt fl_nor3 A B C VGND VNB VPB VPWR Y
XMPA Y A stack1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
XMPB stack1 B stack2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMPC stack2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
.ends fl_nor3
