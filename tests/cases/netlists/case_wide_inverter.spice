* weight case: an inverter with a 0.84 by 0.30 PMOS, four times the minimum gate area
.subckt case_wide_inverter A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.2184 as=0.2184 pd=2.2 ps=2.2
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
.ends case_wide_inverter
