* inverter of the digest tests, whose NMOS width a test changes by one grid step
.subckt case_inv A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
.ends case_inv
