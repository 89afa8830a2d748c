* known-answer case of tests/test_wires.py: a cell-internal wire and a decoupling cap (no problem)
.subckt leaf in out vss
R1 in mid 1k
Cwi mid vss 2f   ; wire: 10 um inside the cell -> 2 fF
XCd out vss cap_cmim w=5u l=5u   ; decoupling, 37 fF
.ends leaf
