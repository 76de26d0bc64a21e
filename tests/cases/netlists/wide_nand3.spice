* area case: three-input NAND with 1.26 um NMOS, each counting as two sites
.subckt wide_nand3 A B C VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNA Y A upper VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMNB upper B lower VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMNC lower C VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends wide_nand3
