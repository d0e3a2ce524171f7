* sg13g2_inv_8 with port A listed twice and Y left out
.subckt sg13g2_inv_8 A A VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_inv_8
