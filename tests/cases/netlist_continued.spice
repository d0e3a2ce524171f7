* sg13g2_nand3_1 with its ports on a continuation line
.subckt sg13g2_nand3_1 Y A
+ B C VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X4 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
X5 n2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_nand3_1
