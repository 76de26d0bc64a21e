* area case: three-input NAND with 1.26 um NMOS, each counting as two sites
.subckt wide_nand3 A B C VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMNA Y A upper VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3276 as=0.1701 pd=3.04 ps=1.53
XMNB upper B lower VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.1701 pd=1.53 ps=1.53
XMNC lower C VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.3276 pd=1.53 ps=3.04
.ends wide_nand3
