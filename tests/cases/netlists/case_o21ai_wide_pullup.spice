* o21ai whose B1 pull-up device is wider than the pair's
.subckt case_o21ai_wide_pullup A1 A2 B1 VGND VNB VPB VPWR Y
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1134 as=0.2184 pd=1.11 ps=2.2
XMPA1 Y A1 pullup VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMPA2 pullup A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMNB1 Y B1 foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
XMNA1 foot A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMNA2 foot A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
.ends case_o21ai_wide_pullup
