* reader case: a width that is not a number
.subckt garbled_width A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.4x l=0.15
.ends garbled_width
