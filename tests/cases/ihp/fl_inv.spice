* inverter on IHP SG13G2 with a PMOS of made-up width 0.45 um, outside the single-device fit grid, in the kit's metres
.subckt fl_inv A VDD VSS Y
XMP Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
.ends fl_inv
