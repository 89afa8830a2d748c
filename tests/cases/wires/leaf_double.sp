* known-answer case of tests/test_wires.py: the leaf loads its output, which top also loads (pair counted twice)
.subckt leaf in out vss
R1 in out 1k
Cwo out vss 6f   ; wire: loads to drains, 30 um -> 6 fF
.ends leaf
