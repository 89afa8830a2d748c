* behavioural threshold DACs: ideal transfers at the slicer input, CM 1.05 V
* (B-source expressions name no supply node: ngspice substitutes the header's .param vdd
* for a node named vdd inside nested subcircuits; logic threshold 0.6 V, outputs 1.2 V)
.subckt dac_outer code4 code3 code2 code1 code0 zero vdd vss iref icm outp outn
Rr iref vss 10k
Rc icm vss 10k
Bt t vss V = (V(zero) > 0.6) ? 0 : 8m*(16*(V(code4)>0.6) + 8*(V(code3)>0.6) + 4*(V(code2)>0.6) + 2*(V(code1)>0.6) + (V(code0)>0.6))
Bp outp vss V = 1.05 + V(t)/2
Bn outn vss V = 1.05 - V(t)/2
.ends dac_outer
.subckt dac_mid code4 code3 code2 code1 code0 zero vdd vss iref icm outp outn
Rr iref vss 10k
Rc icm vss 10k
Bt t vss V = (V(zero) > 0.6) ? 0 : 4m*(16*(V(code4)>0.6) + 8*(V(code3)>0.6) + 4*(V(code2)>0.6) + 2*(V(code1)>0.6) + (V(code0)>0.6) - 15.5)
Bp outp vss V = 1.05 + V(t)/2
Bn outn vss V = 1.05 - V(t)/2
.ends dac_mid
.subckt dac_roam code5 code4 code3 code2 code1 code0 zero vdd vss iref icm outp outn
Rr iref vss 10k
Rc icm vss 10k
Bt t vss V = (V(zero) > 0.6) ? 0 : 10m*(32*(V(code5)>0.6) + 16*(V(code4)>0.6) + 8*(V(code3)>0.6) + 4*(V(code2)>0.6) + 2*(V(code1)>0.6) + (V(code0)>0.6) - 31.5)
Bp outp vss V = 1.05 + V(t)/2
Bn outn vss V = 1.05 - V(t)/2
.ends dac_roam
