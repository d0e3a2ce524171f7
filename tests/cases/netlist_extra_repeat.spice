* sg13g2_inv_8 with every port and a second A
.subckt sg13g2_inv_8 Y A VDD VSS A
X0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_inv_8
