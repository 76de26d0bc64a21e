* inverter whose PMOS is 1.01 um wide, just past the limit, so it counts as two sites
.subckt case_inverter_past_the_wide_limit A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.01 l=0.15 ad=0.2626 as=0.2626 pd=2.54 ps=2.54
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
.ends case_inverter_past_the_wide_limit
