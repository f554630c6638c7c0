[units
r1 = 10
