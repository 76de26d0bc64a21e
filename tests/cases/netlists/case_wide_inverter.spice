* weight case: an inverter with a 0.84 by 0.30 PMOS, four times the minimum gate area
.subckt case_wide_inverter A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.30
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends case_wide_inverter
