* reader case: the extracted sg13g2_nand2_1 without its output Y among the ports
.subckt sg13g2_no_output A B VDD VSS
X0 net1 B VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A net1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A B 3.549e-17
Cw1 A VDD 1.3631e-16
Cw2 A VSS 1.1265e-16
Cw3 A Y 1.8104e-16
Cw4 B VDD 1.3471e-16
Cw5 B VSS 1.7568e-16
Cw6 B Y 9.606e-17
Cw7 VDD VSS 1.8798e-16
Cw8 VDD Y 3.5534e-16
Cw9 VSS Y 1.4921e-16
Cw10 VSS net1 9.54e-18
Cw11 Y net1 1.478e-17
.ends sg13g2_no_output
