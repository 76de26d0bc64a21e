* two-input NAND, B at the top of the NMOS stack
.subckt fl_nand2_btop A B VDD VSS Y
XMPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMNB Y B stack VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XMNA stack A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
.ends fl_nand2_btop
