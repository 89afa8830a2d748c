dac_outer output over temperature: half- and full-scale code, -40..105 C at the corner's process and supply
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
* temperature sweep -40..105 C in 5 K steps (index 13 = 25 C); iref and icm follow
alter vcode dc = 16
dc temp -40 105 5
let vd = v(outp) - v(outn)
let v25 = vd[13]
let half_mv_m40 = vd[0]*1000
let half_mv_25 = v25*1000
let half_mv_105 = vd[29]*1000
let half_spread_pct = (vecmax(vd) - vecmin(vd))/v25*100
print half_mv_m40 half_mv_25 half_mv_105 half_spread_pct
let cmv = (v(outp) + v(outn))/2
let cm_m40 = cmv[0]
let cm_25 = cmv[13]
let cm_105 = cmv[29]
let drop = v(vdd) - cmv
let drop_25_mv = drop[13]*1000
* CM tracking: the AFE output CM drop is I_tail/2 * R_L with I_tail following the icm law
* and R_L an rppd (body tc 170 ppm/K). Taking the DAC CM equal to the AFE CM at 25 C, the
* error at T is  drop_25 * law(T) - drop(T)  (positive: DAC CM above the AFE CM).
let tt = vector(30)*5 - 40
let law = (1 + 0.003*(tt - 25))*(1 + 170e-6*(tt - 25))
let track = (drop[13]*law - drop)*1000
let cm_track_m40_mv = track[0]
let cm_track_105_mv = track[29]
let cm_track_max_mv = vecmax(abs(track))
* best +- reachable by setting the 25 C CM (m_cm) to centre the tracking error
let cm_track_centred_mv = (vecmax(track) - vecmin(track))/2
print cm_m40 cm_25 cm_105 drop_25_mv cm_track_m40_mv cm_track_105_mv cm_track_max_mv cm_track_centred_mv
alter vcode dc = 31
dc temp -40 105 5
let vd = v(outp) - v(outn)
let v25 = vd[13]
let full_mv_m40 = vd[0]*1000
let full_mv_25 = v25*1000
let full_mv_105 = vd[29]*1000
let full_spread_pct = (vecmax(vd) - vecmin(vd))/v25*100
print full_mv_m40 full_mv_25 full_mv_105 full_spread_pct
.endc
.end
