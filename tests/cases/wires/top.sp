* known-answer case of tests/test_wires.py: two leaves and the wire between them
.subckt top a b vss
Xu a m vss leaf
Xv m b vss leaf
* wire: m between the two leaves, 100 um of Metal3 -> 20 fF
Cwm m vss 20f
.ends top
