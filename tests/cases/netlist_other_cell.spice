* sg13g2_buf_1 only
.subckt sg13g2_buf_1 X A VDD VSS
X0 VSS A net1 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD A net1 VDD sg13_lv_pmos w=1.12u l=0.13u
X2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_buf_1
