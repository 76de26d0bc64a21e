* reference inverter, PMOS width from the sizing search
.subckt fl_inv A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.3068 as=0.3068 pd=2.88 ps=2.88
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
.ends fl_inv
