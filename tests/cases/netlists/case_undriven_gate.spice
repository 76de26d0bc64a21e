* refusal case: an inverter whose NMOS gate is on the misspelt net An, which nothing drives
.subckt case_undriven_gate A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
XMN Y An VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
.ends case_undriven_gate
