dac_cm: each DAC's CM error against vcmo over the range of the AFE's drop, at code 0 and full scale
* iref as tbias makes it (4 x 0.398 vdd / R_R, rppd w 1 um l 183.8 um); vcmo = vdd - drop, drop swept 0.21..0.33 V (the AFE
* output CM's distance from vdd over -40..105 C at the three corners, deck dac_temp).
* Figures per DAC (hi, mid, roam): cm_err_max_mv (largest |CM - vcmo| over the sweep, both codes),
* cm_err_lo_mv / cm_err_hi_mv (at drop 0.21 and 0.33 V, code 0).
.include cells/dacbias.sp
.include cells/dac_outer.sp
.include cells/dac_mid.sp
.include cells/dac_roam.sp

Vdd vdd 0 {vdd}
Evr vr 0 vdd 0 0.3979
XRR vr rr 0 rppd w=1u l=183.8u b=0
Vrr rr 0 0
Firef 0 iref Vrr 4
Vdr dr 0 0.27
Bcmo vcmo 0 V = v(vdd) - v(dr)
Vsel sel 0 0
Bck ck 0 V = v(sel)*v(vdd)
Vzero zero 0 0
Xbias iref 0 dacbias
Xhi ck ck ck ck ck zero vdd 0 iref vcmo hip hin dac_outer
Xmid ck ck ck ck ck zero vdd 0 iref vcmo midp midn dac_mid
Xroam ck ck ck ck ck ck zero vdd 0 iref vcmo roamp roamn dac_roam

.control
set noaskquit
dc vdr 0.21 0.33 0.01
let eh = ((v(hip)+v(hin))/2 - v(vcmo))*1000
let em = ((v(midp)+v(midn))/2 - v(vcmo))*1000
let er = ((v(roamp)+v(roamn))/2 - v(vcmo))*1000
let hi_cm_err_lo_mv = eh[0]
let hi_cm_err_hi_mv = eh[12]
let mid_cm_err_lo_mv = em[0]
let mid_cm_err_hi_mv = em[12]
let roam_cm_err_lo_mv = er[0]
let roam_cm_err_hi_mv = er[12]
let h0 = vecmax(abs(eh))
let m0 = vecmax(abs(em))
let r0 = vecmax(abs(er))
print hi_cm_err_lo_mv hi_cm_err_hi_mv mid_cm_err_lo_mv mid_cm_err_hi_mv roam_cm_err_lo_mv roam_cm_err_hi_mv
alter vsel dc = 1
dc vdr 0.21 0.33 0.01
let eh = ((v(hip)+v(hin))/2 - v(vcmo))*1000
let em = ((v(midp)+v(midn))/2 - v(vcmo))*1000
let er = ((v(roamp)+v(roamn))/2 - v(vcmo))*1000
let hi_cm_err_max_mv = max(dc1.h0, vecmax(abs(eh)))
let mid_cm_err_max_mv = max(dc1.m0, vecmax(abs(em)))
let roam_cm_err_max_mv = max(dc1.r0, vecmax(abs(er)))
print hi_cm_err_max_mv mid_cm_err_max_mv roam_cm_err_max_mv
.endc
.end
