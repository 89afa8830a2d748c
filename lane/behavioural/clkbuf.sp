* behavioural clkbuf: ideal buffer with a 20 ps RC edge
.subckt clkbuf in out vdd vss
E1 a vss in vss 1
R1 a out 1k
C1 out vss 20f
.ends clkbuf
