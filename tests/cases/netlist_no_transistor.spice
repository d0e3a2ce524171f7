* sg13g2_inv_8 with wiring only
.subckt sg13g2_inv_8 Y A VDD VSS
Cw0 A VDD 5.3044e-16
Cw1 A VSS 6.4052e-16
.ends sg13g2_inv_8
