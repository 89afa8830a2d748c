dac_settle: the four DACs' code steps, CM loop step and kickback, with a vcmo stand-in
* iref as tbias makes it (4 x 0.398 vdd / R_R, rppd w 1 um l 183.8 um); vcmo = vdd - 0.27 V (tt AFE output CM, 25 C), stepped
* +10 mV at 60 ns. Slicer ref pins 4 x 15 fF and 80 fF of wire (outer, mid), 15 + 10 fF (roam).
* Codes: 15 -> 16 at 2 ns (major carry), -> 31 at 22 ns, -> 0 at 42 ns (roam: +32 on code5).
* Kick: 1 fC into hip, midp and roamp, 30 ps, at 400 ns (one slicer pin; the four phases kick 800 ps apart).
* Figures: <dac>_settle_ns (last time |outp - outn - final| > LSB/2 after each step, largest),
* <dac>_cm_code_mv (largest CM move during the code steps), <dac>_cm_settle_ns (CM within 1 mV
* of its final error after the vcmo step), <dac>_cm_over_mv (overshoot past it), <dac>_kick_mv.
.include cells/dacbias.sp
.include cells/dac_outer.sp
.include cells/dac_mid.sp
.include cells/dac_roam.sp

Vdd vdd 0 {vdd}
Evr vr 0 vdd 0 0.3979
XRR vr rr 0 rppd w=1u l=183.8u b=0
Vrr rr 0 0
Firef 0 iref Vrr 4
Vstep st 0 PWL(0 0 60n 0 60.1n 0.01)
Bcmo vcmo 0 V = v(vdd) - 0.27 + v(st)
.param tr=30p
Vc4 c4 0 PWL(0 0 2n 0 {2n+tr} {vdd} 42n {vdd} {42n+tr} 0)
Vc3 c3 0 PWL(0 {vdd} 2n {vdd} {2n+tr} 0 22n 0 {22n+tr} {vdd} 42n {vdd} {42n+tr} 0)
Vc2 c2 0 PWL(0 {vdd} 2n {vdd} {2n+tr} 0 22n 0 {22n+tr} {vdd} 42n {vdd} {42n+tr} 0)
Vc1 c1 0 PWL(0 {vdd} 2n {vdd} {2n+tr} 0 22n 0 {22n+tr} {vdd} 42n {vdd} {42n+tr} 0)
Vc0 c0 0 PWL(0 {vdd} 2n {vdd} {2n+tr} 0 22n 0 {22n+tr} {vdd} 42n {vdd} {42n+tr} 0)
Vc5 c5 0 {vdd}
Vzero zero 0 0
Xbias iref 0 dacbias
Xhi c4 c3 c2 c1 c0 zero vdd 0 iref vcmo hip hin dac_outer
Xmid c4 c3 c2 c1 c0 zero vdd 0 iref vcmo midp midn dac_mid
Xroam c5 c4 c3 c2 c1 c0 zero vdd 0 iref vcmo roamp roamn dac_roam
Chp hip 0 140f
Chn hin 0 140f
Cmp midp 0 140f
Cmn midn 0 140f
Crp roamp 0 25f
Crn roamn 0 25f
Ikh 0 hip PWL(0 0 400n 0 400.015n 0.0667m 400.03n 0)
Ikm 0 midp PWL(0 0 400n 0 400.015n 0.0667m 400.03n 0)
Ikr 0 roamp PWL(0 0 400n 0 400.015n 0.0667m 400.03n 0)

.control
set noaskquit
tran 10p 430n 0 50p
let dh = v(hip) - v(hin)
let dm = v(midp) - v(midn)
let dr = v(roamp) - v(roamn)
let ch = (v(hip) + v(hin))/2 - v(vcmo)
let cm = (v(midp) + v(midn))/2 - v(vcmo)
let cr = (v(roamp) + v(roamn))/2 - v(vcmo)
* code settling: last crossing of the final +- LSB/2 band in each window
meas tran fh1 avg dh from=19n to=21n
meas tran fh2 avg dh from=39n to=41n
meas tran fh3 avg dh from=57n to=59n
meas tran fm1 avg dm from=19n to=21n
meas tran fm2 avg dm from=39n to=41n
meas tran fm3 avg dm from=57n to=59n
meas tran fr1 avg dr from=19n to=21n
meas tran fr2 avg dr from=39n to=41n
meas tran fr3 avg dr from=57n to=59n
let eh1 = abs(dh - fh1) - 0.004
let eh2 = abs(dh - fh2) - 0.004
let eh3 = abs(dh - fh3) - 0.004
let em1 = abs(dm - fm1) - 0.002
let em2 = abs(dm - fm2) - 0.002
let em3 = abs(dm - fm3) - 0.002
let er1 = abs(dr - fr1) - 0.005
let er2 = abs(dr - fr2) - 0.005
let er3 = abs(dr - fr3) - 0.005
meas tran th1 when eh1=0 fall=last from=2n to=21n
meas tran th2 when eh2=0 fall=last from=22n to=41n
meas tran th3 when eh3=0 fall=last from=42n to=59n
meas tran tm1 when em1=0 fall=last from=2n to=21n
meas tran tm2 when em2=0 fall=last from=22n to=41n
meas tran tm3 when em3=0 fall=last from=42n to=59n
meas tran tr1 when er1=0 fall=last from=2n to=21n
meas tran tr2 when er2=0 fall=last from=22n to=41n
meas tran tr3 when er3=0 fall=last from=42n to=59n
let hi_settle_ns = max(max(th1 - 2n, th2 - 22n), th3 - 42n)*1e9
let mid_settle_ns = max(max(tm1 - 2n, tm2 - 22n), tm3 - 42n)*1e9
let roam_settle_ns = max(max(tr1 - 2n, tr2 - 22n), tr3 - 42n)*1e9
print hi_settle_ns mid_settle_ns roam_settle_ns
* CM: its move during the code steps, and the loop's answer to a 10 mV vcmo step
meas tran ch0 avg ch from=1n to=1.9n
meas tran cm0 avg cm from=1n to=1.9n
meas tran cr0 avg cr from=1n to=1.9n
let qh = abs(ch - ch0)
let qm = abs(cm - cm0)
let qr = abs(cr - cr0)
meas tran hi_cmc max qh from=1n to=59n
meas tran mid_cmc max qm from=1n to=59n
meas tran roam_cmc max qr from=1n to=59n
let hi_cm_code_mv = hi_cmc*1000
let mid_cm_code_mv = mid_cmc*1000
let roam_cm_code_mv = roam_cmc*1000
print hi_cm_code_mv mid_cm_code_mv roam_cm_code_mv
meas tran chf avg ch from=380n to=399n
meas tran cmf avg cm from=380n to=399n
meas tran crf avg cr from=380n to=399n
let ah = abs(ch - chf) - 0.001
let am = abs(cm - cmf) - 0.001
let ar = abs(cr - crf) - 0.001
meas tran uh when ah=0 fall=last from=60n to=399n
meas tran um when am=0 fall=last from=60n to=399n
meas tran ur when ar=0 fall=last from=60n to=399n
let hi_cm_settle_ns = (uh - 60n)*1e9
let mid_cm_settle_ns = (um - 60n)*1e9
let roam_cm_settle_ns = (ur - 60n)*1e9
let oh = ch - chf
let om = cm - cmf
let or = cr - crf
meas tran hi_ov max oh from=61n to=399n
meas tran mid_ov max om from=61n to=399n
meas tran roam_ov max or from=61n to=399n
let hi_cm_over_mv = hi_ov*1000
let mid_cm_over_mv = mid_ov*1000
let roam_cm_over_mv = roam_ov*1000
print hi_cm_settle_ns mid_cm_settle_ns roam_cm_settle_ns hi_cm_over_mv mid_cm_over_mv roam_cm_over_mv
* kickback
meas tran kh0 avg dh from=395n to=399.9n
meas tran km0 avg dm from=395n to=399.9n
meas tran kr0 avg dr from=395n to=399.9n
let kh = abs(dh - kh0)
let km = abs(dm - km0)
let kr = abs(dr - kr0)
meas tran hi_kick max kh from=399.9n to=430n
meas tran mid_kick max km from=399.9n to=430n
meas tran roam_kick max kr from=399.9n to=430n
let hi_kick_mv = hi_kick*1000
let mid_kick_mv = mid_kick*1000
let roam_kick_mv = roam_kick*1000
print hi_kick_mv mid_kick_mv roam_kick_mv
.endc
.end
