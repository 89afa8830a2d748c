* clkbuf: two-inverter clock buffer, one phase's bench clock to its slicers' clk pins
.subckt clkbuf in out vdd vss
* stage 1: fan-out ~4 to stage 2 (FO4 table); input ~120 fF behind the 100 ohm source
XMp1 mid in vdd vdd sg13_lv_pmos w=61.2u l=0.13u ng=18
XMn1 mid in vss vss sg13_lv_nmos w=30.6u l=0.13u ng=18
* stage 2: fan-out ~1.2 into ~680 fF (4 slicer clk pins of 164 fF + 100 um
* wire) for a 20-80 % edge under 40 ps at ss_hot (39.1 ps; stage 2 alone
* 1.2 x gave 43.1, the sizes for 112 fF pins 42.1); Wp = 2 Wn balances rise
* and fall
XMp2 out mid vdd vdd sg13_lv_pmos w=252u l=0.13u ng=84
XMn2 out mid vss vss sg13_lv_nmos w=126u l=0.13u ng=42
* wire: 10 um of Metal2 between the stages at ~0.2 fF/um
Cwmid mid vss 2f
.ends clkbuf
