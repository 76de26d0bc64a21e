* (A1|A2)&B1 inverted, B1 on top of A1 and A2 in parallel at the rail
.subckt fl_o21ai_parfoot A1 A2 B1 VDD VSS Y
XMPB1 Y B1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMPA1 Y A1 pullup VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMPA2 pullup A2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMNB1 Y B1 foot VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMNA1 foot A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMNA2 foot A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
.ends fl_o21ai_parfoot
