[units]
r1 = 10
r2_fixed = 75
r3 = 48
