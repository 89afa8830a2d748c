* behavioural ctle: DC -6 dB, zero 250 MHz, passive pole 560 MHz, 2.5 GHz output pole
* H(s) = 1.12 * (1 + s/wz) / (2.24 * (1 + s/(2.24 wz))) / (1 + s/wo); output CM 1.05 V
.subckt ctle inp inn outp outn ibias vdd vss
Rb ibias vss 20k
E1 a vss inp inn 1
R1 a b 1.24k
C1 a b 0.513p
R2 b vss 1k
E2 c vss b vss 1.12
R3 c d 100
C3 d vss 0.637p
Bp outp vss V = 1.05 + V(d)/2
Bn outn vss V = 1.05 - V(d)/2
.ends ctle
