* reference inverter, PMOS width from the sizing search
.subckt fl_inv A VDD VSS Y
XMP Y A VDD VDD sg13_lv_pmos w=0.46u l=0.13u ad=1.564e-13 as=1.564e-13 pd=1.6u ps=1.6u
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
.ends fl_inv
