* state case: three-input NOR, parallel NMOS, series PMOS A, B and C with A nearest Y
.subckt case_nor3_atop A B C VGND VNB VPB VPWR Y
XMPA Y A upper VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB upper B lower VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC lower C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends case_nor3_atop
