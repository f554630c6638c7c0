# A parameter file whose table of expected currents is cut short
[expected_ua.tt]
temperatures = [-40, 27, 125
code_0 = [1.33, 1.36, 1.40]
