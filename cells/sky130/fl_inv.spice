* reference inverter, PMOS width from the sizing search
.subckt fl_inv A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.19 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends fl_inv
