* refusal case: a PMOS held on by VGND beside an NMOS on A, which joins the rails when A is high
.subckt case_contention A VGND VNB VPB VPWR Y
XMP Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
.ends case_contention
