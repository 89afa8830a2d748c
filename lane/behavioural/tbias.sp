* behavioural tbias: ideal currents out of the pins, ideal vcm
.subckt tbias en vdd vss ictle ig1 ig2 iref icm vcm
I1 vdd ictle 25u
I2 vdd ig1 25u
I3 vdd ig2 25u
I4 vdd iref 40u
I5 vdd icm 40u
Vcm vcm vss 0.95
.ends tbias
