gain_comp -- gain stages at their real peaks: compression, saturation margins, tail VDS, gm R_s
* gain1's gates at the resting CTLE's output CM plus the swept differential (at DC the CTLE
* does not pass the peaks its boost makes).  Real peaks: 0.30 V at gain2's output, 0.30 V over
* gain2's gain at gain1's; gain2 drives 248 fF a side.
* Short the shelf's capacitor: gain1 is judged with its in-band degeneration (a DC sweep
* through the open capacitor reads its distortion about 1.8 x too low).
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include cells/tbias.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
Xbias en vdd 0 ictle ig1 ig2 iref vcm vcmo tbias
Xterm padp padn vcm 0 term
Xctle padp padn c1p c1n ictle vdd 0 ctle
Cwb1 ictle 0 50f
Cwb2 ig1 0 60f
Cwb3 ig2 0 80f
* gain1 input: the CTLE's resting output CM plus the swept differential
Vd vd 0 0
Bip ip 0 V = '(v(c1p) + v(c1n))/2 + v(vd)/2'
Bin in 0 V = '(v(c1p) + v(c1n))/2 - v(vd)/2'
Xg1 ip in g1p g1n ig1 vdd 0 gain itail=2.0m rl=8.9u rs=4.9u rh=0.62u wp=48u rz=7.0u cz=72.4u ch=11u
Rshort xg1.za xg1.zb 1m
Xg2 g1p g1n outp outn ig2 g2sp g2sn vdd 0 gain_core itail=2.5m rl=8.6u rs=2.35u rh=0.62u wp=40u
Cw21 g1p 0 20f
Cw22 g1n 0 20f
Csp outp 0 248f
Csn outn 0 248f

.control
set noaskquit
op
* pair transconductance a side at rest; R_s the whole resistor between the sources (in band
* for gain1), from the sweep's first step: source voltage over the current the pair and tail leave
let g1_gm_ms = 1000*@n.xg1.xcore.xm1.nsg13_lv_nmos[gm]
let g2_gm_ms = 1000*@n.xg2.xm1.nsg13_lv_nmos[gm]
let g1_itail_ma = 1000*(@n.xg1.xcore.xmt1.nsg13_lv_nmos[ids] + @n.xg1.xcore.xmt2.nsg13_lv_nmos[ids])
let g2_itail_ma = 1000*(@n.xg2.xmt1.nsg13_lv_nmos[ids] + @n.xg2.xmt2.nsg13_lv_nmos[ids])
print g1_gm_ms g2_gm_ms g1_itail_ma g2_itail_ma
save v(ip) v(in) v(g1p) v(g1n) v(outp) v(outn) v(vcmo) i(vdd)
+ @n.xg1.xcore.xm1.nsg13_lv_nmos[vds] @n.xg1.xcore.xm1.nsg13_lv_nmos[vdss]
+ @n.xg1.xcore.xm2.nsg13_lv_nmos[vds] @n.xg1.xcore.xm2.nsg13_lv_nmos[vdss]
+ @n.xg2.xm1.nsg13_lv_nmos[vds] @n.xg2.xm1.nsg13_lv_nmos[vdss]
+ @n.xg2.xm2.nsg13_lv_nmos[vds] @n.xg2.xm2.nsg13_lv_nmos[vdss]
+ v(xg1.sp) v(xg1.sn) v(g2sp) v(g2sn)
+ @n.xg1.xcore.xm1.nsg13_lv_nmos[ids] @n.xg1.xcore.xmt1.nsg13_lv_nmos[ids]
+ @n.xg2.xm1.nsg13_lv_nmos[ids] @n.xg2.xmt1.nsg13_lv_nmos[ids]
dc Vd 0 0.5 0.002
let x1 = v(ip) - v(in)
let x2 = v(g1p) - v(g1n)
let x3 = v(outp) - v(outn)
let c1 = (v(ip) + v(in))/2
let c2 = (v(g1p) + v(g1n))/2
let c3 = (v(outp) + v(outn))/2
let cm_g1_in = c1[0]
let cm_g1_out = c2[0]
let cm_out = c3[0]
let vv = v(vcmo)
let vcmo_err_mv = 1000*(vv[0] - cm_out)
let k1 = (x2[1] - x2[0])/(x1[1] - x1[0])
let k2 = (x3[1] - x3[0])/(x2[1] - x2[0])
let vs1 = v(xg1.sp) - v(xg1.sn)
let vs2 = v(g2sp) - v(g2sn)
let is1 = @n.xg1.xcore.xm1.nsg13_lv_nmos[ids] - @n.xg1.xcore.xmt1.nsg13_lv_nmos[ids]
let is2 = @n.xg2.xm1.nsg13_lv_nmos[ids] - @n.xg2.xmt1.nsg13_lv_nmos[ids]
let g1_rs_ohm = (vs1[1] - vs1[0])/(is1[1] - is1[0])
let g2_rs_ohm = (vs2[1] - vs2[0])/(is2[1] - is2[0])
let g1_gm_rs = op1.g1_gm_ms*g1_rs_ohm/1000
let g2_gm_rs = op1.g2_gm_ms*g2_rs_ohm/1000
print g1_rs_ohm g2_rs_ohm g1_gm_rs g2_gm_rs
let p1 = 0.30/k2
meas dc g1i find x1 when x2=p1
meas dc g2i find x2 when x3=0.30
let g1_peak_v = p1
let g1_comp_pct = 100*(1 - (p1/g1i)/k1)
let g2_comp_pct = 100*(1 - (0.30/g2i)/k2)
let g1_gain_db = 20*log10(k1)
let g2_gain_db = 20*log10(k2)
let m1 = min(@n.xg1.xcore.xm1.nsg13_lv_nmos[vds] - @n.xg1.xcore.xm1.nsg13_lv_nmos[vdss], @n.xg1.xcore.xm2.nsg13_lv_nmos[vds] - @n.xg1.xcore.xm2.nsg13_lv_nmos[vdss])
let m2 = min(@n.xg2.xm1.nsg13_lv_nmos[vds] - @n.xg2.xm1.nsg13_lv_nmos[vdss], @n.xg2.xm2.nsg13_lv_nmos[vds] - @n.xg2.xm2.nsg13_lv_nmos[vdss])
let t1 = min(v(xg1.sp), v(xg1.sn))
let t2 = min(v(g2sp), v(g2sn))
* margins where gain2's output is at its real peak (gain1's output then near its own)
meas dc g1_msat find m1 when x3=0.30
meas dc g2_msat find m2 when x3=0.30
meas dc g1_tail_vds find t1 when x3=0.30
meas dc g2_tail_vds find t2 when x3=0.30
* largest output of each stage at 0.5 V drive (near its steering range I_tail x R_L)
let g1_out_max_v = vecmax(x2) - x2[0]
let g2_out_max_v = vecmax(x3) - x3[0]
print cm_g1_in cm_g1_out cm_out vcmo_err_mv g1_peak_v g1_gain_db g2_gain_db g1_comp_pct g2_comp_pct
print g1_msat g2_msat g1_tail_vds g2_tail_vds g1_out_max_v g2_out_max_v
.endc
.end
