* three-input NAND, A at the top of the NMOS stack, minimum devices
.subckt fl_nand3 A B C VDD VSS Y
XMPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMPC Y C VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMNA Y A stack1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMNB stack1 B stack2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMNC stack2 C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
.ends fl_nand3
