* behavioural gain: +1 dB, one pole at 2.5 GHz, CM passed through
.subckt gain inp inn outp outn ibias vdd vss
Rb ibias vss 20k
E1 a vss inp inn 1.122
R1 a b 100
C1 b vss 0.637p
Bp outp vss V = (V(inp)+V(inn))/2 + V(b)/2
Bn outn vss V = (V(inp)+V(inn))/2 - V(b)/2
.ends gain
