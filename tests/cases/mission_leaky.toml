# Example input for a leakage-dominated die, 750 times the reference cell mix at almost no
# activity. Its loop gain passes 1 below 160 C, so both hot cases run away inside the fitted range.

vdd_nominal = "1.20 V"
vdd_tolerance = "10 %"

# mounting plate
ambient_hot = "85 C"
ambient_cold = "-55 C"
theta_j = "40 K/W"

# switching
logic_depth = 23
activity = 0.0001
frequency = "from_delay"
path_cells = ["sg13g2_buf_1", "sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_nor2b_1"]
wire_load = "5 fF"

other_power = "0.1 W"

# loop
tolerance = "0.01 K"
max_iterations = 100

[instances]
sg13g2_buf_1 = 45_000_000
sg13g2_buf_2 = 15_000_000
sg13g2_inv_8 = 7_500_000
sg13g2_nand3_1 = 60_000_000
sg13g2_nor2b_1 = 45_000_000
sg13g2_a21oi_2 = 30_000_000
sg13g2_mux2_1 = 30_000_000
sg13g2_xor2_1 = 22_500_000
