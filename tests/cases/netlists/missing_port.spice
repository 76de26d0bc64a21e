* reader case: the .subckt has no VNB port
.subckt missing_port A B VGND VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNA Y A stack VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB stack B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends missing_port
