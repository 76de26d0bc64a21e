* three-input NAND, A at the top of the NMOS stack, series width searched for equal rise and fall
.subckt fl_nand3_sized A B C VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.3068 as=0.1593 pd=2.88 ps=1.45
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.1593 as=0.1593 pd=1.45 ps=1.45
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.1593 as=0.3068 pd=1.45 ps=2.88
XMNA Y A stack1 VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.208 as=0.108 pd=2.12 ps=1.07
XMNB stack1 B stack2 VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.108 as=0.108 pd=1.07 ps=1.07
XMNC stack2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.108 as=0.208 pd=1.07 ps=2.12
.ends fl_nand3_sized
