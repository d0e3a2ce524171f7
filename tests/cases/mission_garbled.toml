# cut off in the middle of a string
vdd_nominal = "1.20 V
vdd_tolerance = "10 %"
