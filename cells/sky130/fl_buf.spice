* buffer, two reference inverters
.subckt fl_buf A VGND VNB VPB VPWR Y
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.19 l=0.15
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.19 l=0.15
XMN2 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends fl_buf
