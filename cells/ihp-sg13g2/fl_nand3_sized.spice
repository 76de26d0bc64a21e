* three-input NAND, A at the top of the NMOS stack, series width searched for equal rise and fall
.subckt fl_nand3_sized A B C VDD VSS Y
XMPA Y A VDD VDD sg13_lv_pmos w=0.46u l=0.13u ad=1.564e-13 as=1.564e-13 pd=1.6u ps=1.6u
XMPB Y B VDD VDD sg13_lv_pmos w=0.46u l=0.13u ad=1.564e-13 as=1.564e-13 pd=1.6u ps=1.6u
XMPC Y C VDD VDD sg13_lv_pmos w=0.46u l=0.13u ad=1.564e-13 as=1.564e-13 pd=1.6u ps=1.6u
XMNA Y A stack1 VSS sg13_lv_nmos w=0.585u l=0.13u ad=1.989e-13 as=1.989e-13 pd=1.85u ps=1.85u
XMNB stack1 B stack2 VSS sg13_lv_nmos w=0.585u l=0.13u ad=1.989e-13 as=1.989e-13 pd=1.85u ps=1.85u
XMNC stack2 C VSS VSS sg13_lv_nmos w=0.585u l=0.13u ad=1.989e-13 as=1.989e-13 pd=1.85u ps=1.85u
.ends fl_nand3_sized
