* known-answer case of tests/test_wires.py: a kit capacitor drawn as a wire
.subckt leaf in out vss
R1 in out 1k
XCw in vss cap_cmim w=5u l=5u   ; wire: 250 um to the next cell -> 50 fF
.ends leaf
