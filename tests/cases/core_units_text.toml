[units]
r1 = 10
r2_fixed = "seventy-five"
r3 = 48
r4 = 11
