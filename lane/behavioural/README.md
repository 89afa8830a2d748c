# Behavioural stand-ins

Ideal models of the leaf cells with the same names and ports as `cells/`,
used to close the lane script before the transistor cells existed and kept
as the debugging reference (`python3 bench/lane.py lane --behavioural`,
outside sign-off). They are never listed as cells and never signed off.
