* refusal case: an NMOS pass gate from input A to Y under input B, outside the switch-level analysis
.subckt case_pass_gate A B VGND VNB VPB VPWR Y
XMN Y B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
XMP Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
.ends case_pass_gate
