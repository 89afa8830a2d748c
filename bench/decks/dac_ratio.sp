dac gain ratios: the four DACs with iref and icm pins tied, as wired at tbias
* iref: 4 x 0.5*vdd / R_ref (R_ref = 60 rppd load segments) = 40 uA at tt 25 C into the tied
* pins; icm: 40 uA * (1 + 0.003/K * (T - 25 C)). One swept code 0..31 drives every DAC (roam
* code5 = 0: roam spans -315..-5 mV). Loads: 4 slicer ref pins (outer, mid), 1 (roam), 15 fF each.
.include cells/dac_outer.sp
.include cells/dac_mid.sp
.include cells/dac_roam.sp

Vdd vdd 0 {vdd}

.subckt rseg10 a b
XR1 a n1 0 rppd w=1u l=3.62u b=0
XR2 n1 n2 0 rppd w=1u l=3.62u b=0
XR3 n2 n3 0 rppd w=1u l=3.62u b=0
XR4 n3 n4 0 rppd w=1u l=3.62u b=0
XR5 n4 n5 0 rppd w=1u l=3.62u b=0
XR6 n5 n6 0 rppd w=1u l=3.62u b=0
XR7 n6 n7 0 rppd w=1u l=3.62u b=0
XR8 n7 n8 0 rppd w=1u l=3.62u b=0
XR9 n8 n9 0 rppd w=1u l=3.62u b=0
XR10 n9 b 0 rppd w=1u l=3.62u b=0
.ends rseg10
Vhalf rh 0 {0.5*vdd}
Xref1 rh q1 rseg10
Xref2 q1 q2 rseg10
Xref3 q2 q3 rseg10
Xref4 q3 q4 rseg10
Xref5 q4 q5 rseg10
Xref6 q5 qe rseg10
Vref qe 0 0
Firef 0 iref Vref 4
Bicm 0 icm I = 40u*(1 + 0.003*(temper - 25))
Vcode cin 0 0
Bc4 code4 0 V = {vdd}*(floor(v(cin)/16 + 1e-3) - 2*floor(v(cin)/32 + 1e-3))
Bc3 code3 0 V = {vdd}*(floor(v(cin)/8 + 1e-3) - 2*floor(v(cin)/16 + 1e-3))
Bc2 code2 0 V = {vdd}*(floor(v(cin)/4 + 1e-3) - 2*floor(v(cin)/8 + 1e-3))
Bc1 code1 0 V = {vdd}*(floor(v(cin)/2 + 1e-3) - 2*floor(v(cin)/4 + 1e-3))
Bc0 code0 0 V = {vdd}*(floor(v(cin) + 1e-3) - 2*floor(v(cin)/2 + 1e-3))
Vzero zero 0 0
* pin current probes
Vih iref irh 0
Vil iref irl 0
Vim iref irm 0
Vir iref irr 0
XOH code4 code3 code2 code1 code0 zero vdd 0 irh icm ohp ohn dac_outer
XOL code4 code3 code2 code1 code0 zero vdd 0 irl icm olp oln dac_outer
XM  code4 code3 code2 code1 code0 zero vdd 0 irm icm mp mn dac_mid
XR  0 code4 code3 code2 code1 code0 zero vdd 0 irr icm rp rn dac_roam
Cohp ohp 0 60f
Cohn ohn 0 60f
Colp olp 0 60f
Coln oln 0 60f
Cmp mp 0 60f
Cmn mn 0 60f
Crp rp 0 15f
Crn rn 0 15f

.control
dc vcode 0 31 1
let lsb_oh = (v(ohp)[31] - v(ohn)[31] - v(ohp)[0] + v(ohn)[0])/31
let lsb_ol = (v(olp)[31] - v(oln)[31] - v(olp)[0] + v(oln)[0])/31
let lsb_m = (v(mp)[31] - v(mn)[31] - v(mp)[0] + v(mn)[0])/31
let lsb_r = (v(rp)[31] - v(rn)[31] - v(rp)[0] + v(rn)[0])/31
let lsb_outer_mv = lsb_oh*1000
let lsb_mid_mv = lsb_m*1000
let lsb_roam_mv = lsb_r*1000
* gain ratios against the ideal 8 : 4 : 10, in percent
let ratio_outer_roam_pct = ((lsb_oh/0.008)/(lsb_r/0.010) - 1)*100
let ratio_mid_roam_pct = ((lsb_m/0.004)/(lsb_r/0.010) - 1)*100
let ratio_outer_mid_pct = ((lsb_oh/0.008)/(lsb_m/0.004) - 1)*100
let ratio_outerhi_outerlo_pct = (lsb_oh/lsb_ol - 1)*100
let iref_outer_ua = i(vih)[0]*1e6
let iref_mid_ua = i(vim)[0]*1e6
let iref_roam_ua = i(vir)[0]*1e6
let idd_all_ua = -i(vdd)[0]*1e6
print lsb_outer_mv lsb_mid_mv lsb_roam_mv
print ratio_outer_roam_pct ratio_mid_roam_pct ratio_outer_mid_pct ratio_outerhi_outerlo_pct
print iref_outer_ua iref_mid_ua iref_roam_ua idd_all_ua
.endc
.end
