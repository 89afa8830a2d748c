* clkbuf: non-inverting CMOS clock buffer, bench phase (0/vdd, 30 ps edges)
* to the clk pins of one phase's slicers (4 on phase 0, 3 + a matching
* dummy on phases 1..3, see lane/slicers.sp).
*
* Load: 4 slicer clk pins (~11 fF each by charge at the rising edge, the
* slicer power bench) + 100 um of clock wire (~20 fF, in lane/slicers.sp)
* -> ~65 fF.  Two stages: the FO4 table (Wn 1 um, Wp 2 um, L 0.13) gives a
* 20-80% edge of 81 ps at fan-out 4 (ss_hot); the 40 ps limit needs the last
* stage at fan-out ~1.5, i.e. Wn 10.5 um / Wp 21 um (input ~44 fF; 9 / 18 um
* gave 40.8 ps at ss_hot, bench/decks/clkbuf_load.sp); the first stage then
* sees fan-out ~4 from its own 2.8 / 5.6 um.  Wp = 2 Wn balances rise and
* fall (pmos/nmos current density ~1:2 in the tables).
.subckt clkbuf in out vdd vss
* stage 1: 2.8 / 5.6 um, input ~11 fF from the ideal bench source
XMp1 mid in vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
XMn1 mid in vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2
* stage 2: 10.5 / 21 um, drives the ~65 fF clock net
XMp2 out mid vdd vdd sg13_lv_pmos w=21u l=0.13u ng=7
XMn2 out mid vss vss sg13_lv_nmos w=10.5u l=0.13u ng=3
* wire: 10 um of Metal2 between the stages at ~0.2 fF/um -> 2 fF
Cwmid mid vss 2f
.ends clkbuf
