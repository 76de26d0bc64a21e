* buffer, two reference inverters
.subckt fl_buf A VGND VNB VPB VPWR Y
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.3068 as=0.1593 pd=2.88 ps=1.45
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
XMP2 Y mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.3068 as=0.1593 pd=2.88 ps=1.45
XMN2 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
.ends fl_buf
