* sg13g2_inv_8 with its input named IN
.subckt sg13g2_inv_8 Y IN VDD VSS
X0 VSS IN Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD IN Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_inv_8
