* state case: three-input NOR, parallel NMOS, series PMOS A, B and C with A nearest Y
.subckt case_nor3_atop A B C VGND VNB VPB VPWR Y
XMPA Y A upper VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
XMPB upper B lower VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMPC lower C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
.ends case_nor3_atop
