* ctle, extracted by Magic (a cut-down case in its form: fingers both ways, a dummy, parallel capacitors)
.subckt ctle inp inn outp outn ibias vdd vss
X0 sp ibias vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 vss ibias sp vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 sp ibias vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 sp inp dn vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 sp inp dn vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X5 dn inp sp vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X6 sp sp sp vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X7 outp ibias vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X8 outp ibias vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=2.5u l=1u pre_layout=0
X9 vdd dn vss rppd l=5.08u w=2u b=0
Cw0 dn sp 1e-15
Cw1 sp dn 2.5e-15
Cw2 dn net_5_61_38_2 1.1456e-16
Rfloat0 net_5_61_38_2 0 1e15
.ends ctle
