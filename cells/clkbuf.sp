* clkbuf: two-inverter clock buffer, one phase's bench clock to its slicers' clk pins
.subckt clkbuf in out vdd vss
* stage 1: fan-out ~4 to stage 2 (FO4 table); input ~100 fF behind the 100 ohm source
XMp1 mid in vdd vdd sg13_lv_pmos w=51.2u l=0.13u ng=16
XMn1 mid in vss vss sg13_lv_nmos w=25.6u l=0.13u ng=16
* stage 2: fan-out ~1.1 into ~470 fF (4 slicer clk pins of 112 fF + 100 um
* wire) for a 20-80 % edge under 40 ps at ss_hot (37.2 ps; 3 x / 4 x the
* sizes for 31 fF pins gave 42.3); Wp = 2 Wn balances rise and fall
XMp2 out mid vdd vdd sg13_lv_pmos w=216u l=0.13u ng=72
XMn2 out mid vss vss sg13_lv_nmos w=108u l=0.13u ng=36
* wire: 10 um of Metal2 between the stages at ~0.2 fF/um
Cwmid mid vss 2f
.ends clkbuf
