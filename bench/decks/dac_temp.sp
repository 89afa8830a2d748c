dac_temp: the four DACs on their shared bias with the AFE and tbias: CM against the AFE's, LSB, zero, drift over -40..105 C
* lane/afe.sp with cells/tbias.sp supplies iref and vcmo; pads at the far-end CM 0.95 V through
* 50 ohm. Slicer ref pins 4 x 15 fF (outer, mid), 15 fF (roam) a side; wires as lane/slicers.sp.
* At the deck's temperature, per DAC (hi, lo, mid, roam): lsb_mv (code 0 to full scale),
* cm0_mv and cmfs_mv (CM - AFE output CM at code 0 and full scale), zero_mv, idd_ua.
* Over -40..105 C in 5 K steps at codes hi 20 (160 mV), mid 24 (34 mV), roam 47 (155 mV):
* drift_pct (spread of outp - outn over its 25 C value), cmt_m40_mv, cmt_105_mv, cmt_max_mv
* (largest |CM error|); at full scale cmtfs_max_mv. One `op` a code, from node sets (a DC
* sweep across codes costs ~290 iterations a point).
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include cells/tbias.sp
.include cells/dacbias.sp
.include cells/dac_outer.sp
.include cells/dac_mid.sp
.include cells/dac_roam.sp
.include lane/afe.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsp sp 0 0.95
Vsn sn 0 0.95
Rsp sp padp 50
Rsn sn padn 50
Xafe padp padn ainp ainn iref vcmo en vdd 0 afe
Cap ainp 0 195f
Can ainn 0 195f

* codes: one source a DAC, bits decoded (hi and lo share theirs)
Vh ch 0 0
Vm cm 0 0
Vr cr 0 0
Bh4 h4 0 V = {vdd}*(floor(v(ch)/16 + 1e-3) - 2*floor(v(ch)/32 + 1e-3))
Bh3 h3 0 V = {vdd}*(floor(v(ch)/8 + 1e-3) - 2*floor(v(ch)/16 + 1e-3))
Bh2 h2 0 V = {vdd}*(floor(v(ch)/4 + 1e-3) - 2*floor(v(ch)/8 + 1e-3))
Bh1 h1 0 V = {vdd}*(floor(v(ch)/2 + 1e-3) - 2*floor(v(ch)/4 + 1e-3))
Bh0 h0 0 V = {vdd}*(floor(v(ch) + 1e-3) - 2*floor(v(ch)/2 + 1e-3))
Bm4 m4 0 V = {vdd}*(floor(v(cm)/16 + 1e-3) - 2*floor(v(cm)/32 + 1e-3))
Bm3 m3 0 V = {vdd}*(floor(v(cm)/8 + 1e-3) - 2*floor(v(cm)/16 + 1e-3))
Bm2 m2 0 V = {vdd}*(floor(v(cm)/4 + 1e-3) - 2*floor(v(cm)/8 + 1e-3))
Bm1 m1 0 V = {vdd}*(floor(v(cm)/2 + 1e-3) - 2*floor(v(cm)/4 + 1e-3))
Bm0 m0 0 V = {vdd}*(floor(v(cm) + 1e-3) - 2*floor(v(cm)/2 + 1e-3))
Br5 r5 0 V = {vdd}*(floor(v(cr)/32 + 1e-3) - 2*floor(v(cr)/64 + 1e-3))
Br4 r4 0 V = {vdd}*(floor(v(cr)/16 + 1e-3) - 2*floor(v(cr)/32 + 1e-3))
Br3 r3 0 V = {vdd}*(floor(v(cr)/8 + 1e-3) - 2*floor(v(cr)/16 + 1e-3))
Br2 r2 0 V = {vdd}*(floor(v(cr)/4 + 1e-3) - 2*floor(v(cr)/8 + 1e-3))
Br1 r1 0 V = {vdd}*(floor(v(cr)/2 + 1e-3) - 2*floor(v(cr)/4 + 1e-3))
Br0 r0 0 V = {vdd}*(floor(v(cr) + 1e-3) - 2*floor(v(cr)/2 + 1e-3))
Vzero zero 0 0

* supply probes
Vsh vdd vh 0
Vsl vdd vl 0
Vsm vdd vm 0
Vsr vdd vr 0
Xbias iref 0 dacbias
Xhi h4 h3 h2 h1 h0 zero vh 0 iref vcmo hip hin dac_outer
Xlo h4 h3 h2 h1 h0 zero vl 0 iref vcmo lop lon dac_outer
Xmid m4 m3 m2 m1 m0 zero vm 0 iref vcmo midp midn dac_mid
Xroam r5 r4 r3 r2 r1 r0 zero vr 0 iref vcmo roamp roamn dac_roam
Cw1 hip 0 140f
Cw2 hin 0 140f
Cw3 lop 0 140f
Cw4 lon 0 140f
Cw5 midp 0 140f
Cw6 midn 0 140f
Cw7 roamp 0 25f
Cw8 roamn 0 25f
.nodeset v(iref)=0.63 v(hip)={vdd-0.27} v(hin)={vdd-0.27} v(lop)={vdd-0.27} v(lon)={vdd-0.27}
.nodeset v(midp)={vdd-0.27} v(midn)={vdd-0.27} v(roamp)={vdd-0.27} v(roamn)={vdd-0.27}
.nodeset v(xhi.o)=0.6 v(xlo.o)=0.6 v(xmid.o)=0.6 v(xroam.o)=0.6 v(xhi.c)=0.6 v(xlo.c)=0.6 v(xmid.c)=0.6 v(xroam.c)=0.6
.nodeset v(xhi.top)={vdd-0.05} v(xlo.top)={vdd-0.05} v(xmid.top)={vdd-0.15} v(xroam.top)={vdd-0.05}

.control
set noaskquit
* code 0
op
let cmo = (v(ainp) + v(ainn))/2
let cm_afe_v = cmo
let vcmo_err_mv = (v(vcmo) - cmo)*1000
let hi_cm0_mv = ((v(hip) + v(hin))/2 - cmo)*1000
let lo_cm0_mv = ((v(lop) + v(lon))/2 - cmo)*1000
let mid_cm0_mv = ((v(midp) + v(midn))/2 - cmo)*1000
let roam_cm0_mv = ((v(roamp) + v(roamn))/2 - cmo)*1000
let hi_d0 = v(hip) - v(hin)
let mid_d0 = v(midp) - v(midn)
let roam_d0 = v(roamp) - v(roamn)
let hi_idd_ua = i(vsh)*1e6
let lo_idd_ua = i(vsl)*1e6
let mid_idd_ua = i(vsm)*1e6
let roam_idd_ua = i(vsr)*1e6
let iref_v = v(iref)
print cm_afe_v vcmo_err_mv hi_cm0_mv lo_cm0_mv mid_cm0_mv roam_cm0_mv hi_idd_ua lo_idd_ua mid_idd_ua roam_idd_ua iref_v
* full scale
alter vh dc = 31
alter vm dc = 31
alter vr dc = 63
op
let cmo = (v(ainp) + v(ainn))/2
let hi_cmfs_mv = ((v(hip) + v(hin))/2 - cmo)*1000
let mid_cmfs_mv = ((v(midp) + v(midn))/2 - cmo)*1000
let roam_cmfs_mv = ((v(roamp) + v(roamn))/2 - cmo)*1000
let hi_dfs = v(hip) - v(hin)
let mid_dfs = v(midp) - v(midn)
let roam_dfs = v(roamp) - v(roamn)
let hi_lsb_mv = (hi_dfs - op1.hi_d0)/31*1000
let mid_lsb_mv = (mid_dfs - op1.mid_d0)/31*1000
let roam_lsb_mv = (roam_dfs - op1.roam_d0)/63*1000
print hi_cmfs_mv mid_cmfs_mv roam_cmfs_mv hi_lsb_mv mid_lsb_mv roam_lsb_mv
* zero, at full scale
let vsup = v(vdd)
alter vzero dc = $&vsup
op
let hi_zero_mv = (v(hip) - v(hin))*1000
let mid_zero_mv = (v(midp) - v(midn))*1000
let roam_zero_mv = (v(roamp) - v(roamn))*1000
print hi_zero_mv mid_zero_mv roam_zero_mv
alter vzero dc = 0
* over temperature at a fixed code
alter vh dc = 20
alter vm dc = 24
alter vr dc = 47
dc temp -40 105 5
let cmo = (v(ainp) + v(ainn))/2
let dh = v(hip) - v(hin)
let dm = v(midp) - v(midn)
let dr = v(roamp) - v(roamn)
let hi_drift_pct = (vecmax(dh) - vecmin(dh))/dh[13]*100
let mid_drift_pct = (vecmax(dm) - vecmin(dm))/dm[13]*100
let roam_drift_pct = (vecmax(dr) - vecmin(dr))/dr[13]*100
let ceh = ((v(hip) + v(hin))/2 - cmo)*1000
let cem = ((v(midp) + v(midn))/2 - cmo)*1000
let cer = ((v(roamp) + v(roamn))/2 - cmo)*1000
let hi_cmt_m40_mv = ceh[0]
let hi_cmt_105_mv = ceh[29]
let mid_cmt_m40_mv = cem[0]
let mid_cmt_105_mv = cem[29]
let roam_cmt_m40_mv = cer[0]
let roam_cmt_105_mv = cer[29]
let hi_cmt_max_mv = vecmax(abs(ceh))
let mid_cmt_max_mv = vecmax(abs(cem))
let roam_cmt_max_mv = vecmax(abs(cer))
let cm_afe_m40_v = cmo[0]
let cm_afe_105_v = cmo[29]
let hi_mv_m40 = dh[0]*1000
let hi_mv_105 = dh[29]*1000
let roam_mv_m40 = dr[0]*1000
let roam_mv_105 = dr[29]*1000
print hi_drift_pct mid_drift_pct roam_drift_pct hi_mv_m40 hi_mv_105 roam_mv_m40 roam_mv_105
print hi_cmt_m40_mv hi_cmt_105_mv mid_cmt_m40_mv mid_cmt_105_mv roam_cmt_m40_mv roam_cmt_105_mv
print hi_cmt_max_mv mid_cmt_max_mv roam_cmt_max_mv cm_afe_m40_v cm_afe_105_v
* full scale over temperature
alter vh dc = 31
alter vm dc = 31
alter vr dc = 63
dc temp -40 105 5
let cmo = (v(ainp) + v(ainn))/2
let hi_cmtfs_max_mv = vecmax(abs((v(hip) + v(hin))/2 - cmo))*1000
let mid_cmtfs_max_mv = vecmax(abs((v(midp) + v(midn))/2 - cmo))*1000
let roam_cmtfs_max_mv = vecmax(abs((v(roamp) + v(roamn))/2 - cmo))*1000
print hi_cmtfs_max_mv mid_cmtfs_max_mv roam_cmtfs_max_mv
.endc
.end
