dac_outer DC transfer over all codes: LSB, INL, DNL, zero, CM, supply current
* Bench sources (the architecture, section 2: iref flat, icm shaped):
*   iref = 0.5*vdd / R_ref, R_ref = 60 rppd segments (w 1 um l 3.62 um, the DAC load
*   segment) at the deck's temperature -> 10 uA at tt 25 C.
*   icm = 10 uA * (1 + 0.003/K * (T - 25 C)).
* Loads: four slicer ref pins a side, 4 x 15 fF (the upper end of the 10..15 fF estimate).
.include cells/dac_outer.sp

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
Firef 0 iref Vref 1
Bicm 0 icm I = 10u*(1 + 0.003*(temper - 25))

* code from one swept source: bit k = floor(c/2^k) mod 2
Vcode cin 0 0
Bc4 code4 0 V = {vdd}*(floor(v(cin)/16 + 1e-3) - 2*floor(v(cin)/32 + 1e-3))
Bc3 code3 0 V = {vdd}*(floor(v(cin)/8 + 1e-3) - 2*floor(v(cin)/16 + 1e-3))
Bc2 code2 0 V = {vdd}*(floor(v(cin)/4 + 1e-3) - 2*floor(v(cin)/8 + 1e-3))
Bc1 code1 0 V = {vdd}*(floor(v(cin)/2 + 1e-3) - 2*floor(v(cin)/4 + 1e-3))
Bc0 code0 0 V = {vdd}*(floor(v(cin) + 1e-3) - 2*floor(v(cin)/2 + 1e-3))
Vzero zero 0 0

XD code4 code3 code2 code1 code0 zero vdd 0 iref icm outp outn dac_outer
Clp outp 0 60f
Cln outn 0 60f

.control
dc vcode 0 31 1
let vsup = v(vdd)[0]
let k = vector(32)
let vd = v(outp) - v(outn)
let lsb = (vd[31] - vd[0])/31
let lsb_mv = lsb*1000
let gain_err_pct = (lsb/0.008 - 1)*100
let inl = (vd - vd[0] - k*lsb)/lsb
let dnl = (vd[1,31] - vd[0,30])/lsb - 1
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
let err = (vd - k*0.008)*1000
let abs_err_mv = vecmax(abs(err))
let offset_mv = vd[0]*1000
let cmv = (v(outp) + v(outn))/2
let cm_v = mean(cmv)
let cm_drop_mv = (vsup - cm_v)*1000
let cm_span_mv = (vecmax(cmv) - vecmin(cmv))*1000
let idd = -i(vdd)
let idd_ua = mean(idd)*1e6
let iref_ua = i(vref)[0]*1e6
let vout_min = vecmin(v(outn))
let vout_max = vecmax(v(outp))
let vpin_iref = v(iref)[0]
let vpin_icm = v(icm)[0]
print lsb_mv gain_err_pct inl_lsb dnl_lsb abs_err_mv offset_mv
print cm_v cm_drop_mv cm_span_mv idd_ua iref_ua vout_min vout_max vpin_iref vpin_icm
alter vzero dc = $&vsup
dc vcode 0 31 1
let vz = v(outp) - v(outn)
let zero_mv = vecmax(abs(vz))*1000
let cmz = (v(outp) + v(outn))/2
let zero_cm_shift_mv = (mean(cmz) - dc1.cm_v)*1000
print zero_mv zero_cm_shift_mv
.endc
.end
