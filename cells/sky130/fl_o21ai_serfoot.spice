* (A1|A2)&B1 inverted, A1 and A2 in parallel on top of B1 at the rail
.subckt fl_o21ai_serfoot A1 A2 B1 VGND VNB VPB VPWR Y
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMPA1 Y A1 pullup VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMPA2 pullup A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMNA1 Y A1 foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMNA2 Y A2 foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMNB1 foot B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
.ends fl_o21ai_serfoot
