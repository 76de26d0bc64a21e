* two-input NAND, A at the top of the NMOS stack
.subckt fl_nand2_atop A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMNA Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
XMNB stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
.ends fl_nand2_atop
