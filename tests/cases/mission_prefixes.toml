# Other prefixes and spellings of the reference values, and a fixed clock.

vdd_nominal = "1200 mV"
vdd_tolerance = "10%"
ambient_hot = "85 °C"
ambient_cold = "-55 °C"
theta_j = "40 K/W"
logic_depth = 23
activity = 0.15
frequency = "250 MHz"
path_cells = ["sg13g2_buf_1", "sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_nor2b_1"]
wire_load = "0.005 pF"
other_power = "500 mW"
tolerance = "10 mK"
max_iterations = 100

[instances]
sg13g2_buf_1 = 60000
sg13g2_buf_2 = 20000
sg13g2_inv_8 = 10000
sg13g2_nand3_1 = 80000
sg13g2_nor2b_1 = 60000
sg13g2_a21oi_2 = 40000
sg13g2_mux2_1 = 40000
sg13g2_xor2_1 = 30000
