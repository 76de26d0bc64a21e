* three-input NOR, A at the top of the PMOS stack, series width searched for equal rise and fall
.subckt fl_nor3_sized A B C VDD VSS Y
XMPA Y A stack1 VDD sg13_lv_pmos w=1.045u l=0.13u ad=3.553e-13 as=3.553e-13 pd=2.77u ps=2.77u
XMPB stack1 B stack2 VDD sg13_lv_pmos w=1.045u l=0.13u ad=3.553e-13 as=3.553e-13 pd=2.77u ps=2.77u
XMPC stack2 C VDD VDD sg13_lv_pmos w=1.045u l=0.13u ad=3.553e-13 as=3.553e-13 pd=2.77u ps=2.77u
XMNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMNC Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
.ends fl_nor3_sized
