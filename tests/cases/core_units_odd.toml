[units]
r1 = 9
r2_fixed = 76
r3 = 47
r4 = 10
