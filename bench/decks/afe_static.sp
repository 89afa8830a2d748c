afe_static -- AFE static transfer, level ratio, compression, saturation margins, midband gain
* Pads from 2 x 50 ohm at far-end CM 0.95 V with 200 fF a side; output load 248 fF a side.
* CTLE compression at its real input peak, 0.40 V at the pads (the source's L3 on a matched
* load); the gain stages' real peaks are in gain_comp.sp, since at DC the CTLE does not
* pass them.  Margins at the outer peak as afe_temp takes them.
* The static sweep shorts gain1's shelf capacitor (Rshort): levels, compression and margins
* are judged with gain1's in-band degeneration, as the equalised link sees it.
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include cells/tbias.sp
.include lane/afe.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
* source: Vd is the open-circuit differential voltage
Vd vd 0 0
Vcmx cmx 0 0.95
Esp sp0 0 vol = 'v(cmx) + v(vd)/2'
Esn sn0 0 vol = 'v(cmx) - v(vd)/2'
Vsp sp sp0 dc 0 ac 0.5
Vsn sn sn0 dc 0 ac -0.5
Rsp sp padp 50
Rsn sn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
Xafe padp padn outp outn iref vcmo en vdd 0 afe
Csp outp 0 248f
Csn outn 0 248f
Rshort xafe.xg1.za xafe.xg1.zb 1e12

.control
set noaskquit
op
* rest
let cm_pad = (v(padp) + v(padn))/2
let cm_ctle_out = (v(xafe.c1p) + v(xafe.c1n))/2
let cm_g1_out = (v(xafe.g1p) + v(xafe.g1n))/2
let cm_out = (v(outp) + v(outn))/2
let vcmo_v = v(vcmo)
let vcmo_err_mv = 1000*(vcmo_v - cm_out)
let idd_ma = -1000*i(vdd)
let ictle_ua = 1e6*@n.xafe.xctle.xmd.nsg13_lv_nmos[ids]
let ctle_itail_ma = 1e3*(@n.xafe.xctle.xmt1.nsg13_lv_nmos[ids] + @n.xafe.xctle.xmt2.nsg13_lv_nmos[ids])
let g1_itail_ma = 1e3*(@n.xafe.xg1.xcore.xmt1.nsg13_lv_nmos[ids] + @n.xafe.xg1.xcore.xmt2.nsg13_lv_nmos[ids])
let g2_itail_ma = 1e3*(@n.xafe.xg2.xmt1.nsg13_lv_nmos[ids] + @n.xafe.xg2.xmt2.nsg13_lv_nmos[ids])
print cm_pad cm_ctle_out cm_g1_out cm_out vcmo_v vcmo_err_mv idd_ma ictle_ua ctle_itail_ma g1_itail_ma g2_itail_ma
* midband and DC gain, pad to output; each gain stage's bandwidth
ac dec 100 1e6 20e9
let g = db((v(outp) - v(outn))/(v(padp) - v(padn)))
let gdc_db = real(g[0])
meas ac g312_db find g at=312.5e6
let a1 = db((v(xafe.g1p) - v(xafe.g1n))/(v(xafe.c1p) - v(xafe.c1n)))
let a2 = db((v(outp) - v(outn))/(v(xafe.g1p) - v(xafe.g1n)))
let c0 = db((v(xafe.c1p) - v(xafe.c1n))/(v(padp) - v(padn)))
let g1_gdc_db = real(a1[0])
let g2_gdc_db = real(a2[0])
let ctle_gdc_db = real(c0[0])
let ctle_peak_db = vecmax(real(c0)) - ctle_gdc_db
let ispk = real(c0) ge (vecmax(real(c0)) - 1e-9)
let ctle_fpk_mhz = vecmax(ispk*real(frequency))/1e6
meas ac ctle_g625_db find c0 at=625e6
meas ac g625_db find g at=625e6
let boost625_db = g625_db - gdc_db
let ctle_boost625_db = ctle_g625_db - ctle_gdc_db
let l1 = vecmax(real(a1)) - 3
let l2 = g2_gdc_db - 3
meas ac f1 when a1=l1 fall=last
meas ac f2 when a2=l2 fall=1
let g1_bw_ghz = f1/1e9
let g2_bw_ghz = f2/1e9
print gdc_db g312_db boost625_db ctle_gdc_db ctle_peak_db ctle_fpk_mhz ctle_boost625_db g1_gdc_db g2_gdc_db g1_bw_ghz g2_bw_ghz
* static transfer, in band
alter rshort = 1m
save v(padp) v(padn) v(xafe.c1p) v(xafe.c1n) v(xafe.g1p) v(xafe.g1n) v(outp) v(outn)
+ @n.xafe.xctle.xm1.nsg13_lv_nmos[vds] @n.xafe.xctle.xm1.nsg13_lv_nmos[vdss]
+ @n.xafe.xctle.xm2.nsg13_lv_nmos[vds] @n.xafe.xctle.xm2.nsg13_lv_nmos[vdss]
+ @n.xafe.xg1.xcore.xm1.nsg13_lv_nmos[vds] @n.xafe.xg1.xcore.xm1.nsg13_lv_nmos[vdss]
+ @n.xafe.xg1.xcore.xm2.nsg13_lv_nmos[vds] @n.xafe.xg1.xcore.xm2.nsg13_lv_nmos[vdss]
+ @n.xafe.xg2.xm1.nsg13_lv_nmos[vds] @n.xafe.xg2.xm1.nsg13_lv_nmos[vdss]
+ @n.xafe.xg2.xm2.nsg13_lv_nmos[vds] @n.xafe.xg2.xm2.nsg13_lv_nmos[vdss]
+ v(xafe.xctle.sp) v(xafe.xctle.sn) v(xafe.xg1.sp) v(xafe.xg1.sn) v(xafe.g2sp) v(xafe.g2sn)
dc Vd 0 1.0 0.005
let x0 = v(padp) - v(padn)
let x1 = v(xafe.c1p) - v(xafe.c1n)
let x2 = v(xafe.g1p) - v(xafe.g1n)
let x3 = v(outp) - v(outn)
* level ratio at pad levels 0.10 and 0.30 (symmetric chain: levels -L3 -L1 L1 L3)
meas dc y1 find x3 when x0=0.10
meas dc y3 find x3 when x0=0.30
let s_in = 2*(y1 - x3[0])
let s_out = y3 - y1
let level_ratio = min(s_in, s_out)/max(s_in, s_out)
let out_l3_mv = 1000*(y3 - x3[0])
* CTLE compression at its real input peak, against the small-signal slope
let k0 = (x1[1] - x1[0])/(x0[1] - x0[0])
meas dc c1a find x1 when x0=0.40
let ctle_comp_pct = 100*(1 - ((c1a - x1[0])/0.40)/k0)
print level_ratio out_l3_mv ctle_comp_pct
* outer peak: pads forced to +-0.45 V at CM 0.92 and 0.98 V, both signs (the termination's
* tap then carries the far end's CM current): VDS - VDSsat of each pair device, VDS of each tail
alter Rsp = 1m
alter Rsn = 1m
alter Vd dc = 0.45
alter Vcmx dc = 0.92
op
let ctle_msat_92p = @n.xafe.xctle.xm1.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm1.nsg13_lv_nmos[vdss]
let ctle_msat2_92p = @n.xafe.xctle.xm2.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm2.nsg13_lv_nmos[vdss]
let ctle_tail_92p = v(xafe.xctle.sp)
let ctle_tail2_92p = v(xafe.xctle.sn)
print ctle_msat_92p ctle_msat2_92p ctle_tail_92p ctle_tail2_92p
let g1_msat_92p = @n.xafe.xg1.xcore.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg1.xcore.xm1.nsg13_lv_nmos[vdss]
let g1_msat2_92p = @n.xafe.xg1.xcore.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg1.xcore.xm2.nsg13_lv_nmos[vdss]
let g1_tail_92p = v(xafe.xg1.sp)
let g1_tail2_92p = v(xafe.xg1.sn)
print g1_msat_92p g1_msat2_92p g1_tail_92p g1_tail2_92p
let g2_msat_92p = @n.xafe.xg2.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm1.nsg13_lv_nmos[vdss]
let g2_msat2_92p = @n.xafe.xg2.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm2.nsg13_lv_nmos[vdss]
let g2_tail_92p = v(xafe.g2sp)
let g2_tail2_92p = v(xafe.g2sn)
print g2_msat_92p g2_msat2_92p g2_tail_92p g2_tail2_92p
alter Vd dc = -0.45
alter Vcmx dc = 0.92
op
let ctle_msat_92n = @n.xafe.xctle.xm1.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm1.nsg13_lv_nmos[vdss]
let ctle_msat2_92n = @n.xafe.xctle.xm2.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm2.nsg13_lv_nmos[vdss]
let ctle_tail_92n = v(xafe.xctle.sp)
let ctle_tail2_92n = v(xafe.xctle.sn)
print ctle_msat_92n ctle_msat2_92n ctle_tail_92n ctle_tail2_92n
let g1_msat_92n = @n.xafe.xg1.xcore.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg1.xcore.xm1.nsg13_lv_nmos[vdss]
let g1_msat2_92n = @n.xafe.xg1.xcore.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg1.xcore.xm2.nsg13_lv_nmos[vdss]
let g1_tail_92n = v(xafe.xg1.sp)
let g1_tail2_92n = v(xafe.xg1.sn)
print g1_msat_92n g1_msat2_92n g1_tail_92n g1_tail2_92n
let g2_msat_92n = @n.xafe.xg2.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm1.nsg13_lv_nmos[vdss]
let g2_msat2_92n = @n.xafe.xg2.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm2.nsg13_lv_nmos[vdss]
let g2_tail_92n = v(xafe.g2sp)
let g2_tail2_92n = v(xafe.g2sn)
print g2_msat_92n g2_msat2_92n g2_tail_92n g2_tail2_92n
alter Vd dc = 0.45
alter Vcmx dc = 0.98
op
let ctle_msat_98p = @n.xafe.xctle.xm1.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm1.nsg13_lv_nmos[vdss]
let ctle_msat2_98p = @n.xafe.xctle.xm2.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm2.nsg13_lv_nmos[vdss]
let ctle_tail_98p = v(xafe.xctle.sp)
let ctle_tail2_98p = v(xafe.xctle.sn)
print ctle_msat_98p ctle_msat2_98p ctle_tail_98p ctle_tail2_98p
let g1_msat_98p = @n.xafe.xg1.xcore.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg1.xcore.xm1.nsg13_lv_nmos[vdss]
let g1_msat2_98p = @n.xafe.xg1.xcore.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg1.xcore.xm2.nsg13_lv_nmos[vdss]
let g1_tail_98p = v(xafe.xg1.sp)
let g1_tail2_98p = v(xafe.xg1.sn)
print g1_msat_98p g1_msat2_98p g1_tail_98p g1_tail2_98p
let g2_msat_98p = @n.xafe.xg2.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm1.nsg13_lv_nmos[vdss]
let g2_msat2_98p = @n.xafe.xg2.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm2.nsg13_lv_nmos[vdss]
let g2_tail_98p = v(xafe.g2sp)
let g2_tail2_98p = v(xafe.g2sn)
print g2_msat_98p g2_msat2_98p g2_tail_98p g2_tail2_98p
alter Vd dc = -0.45
alter Vcmx dc = 0.98
op
let ctle_msat_98n = @n.xafe.xctle.xm1.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm1.nsg13_lv_nmos[vdss]
let ctle_msat2_98n = @n.xafe.xctle.xm2.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm2.nsg13_lv_nmos[vdss]
let ctle_tail_98n = v(xafe.xctle.sp)
let ctle_tail2_98n = v(xafe.xctle.sn)
print ctle_msat_98n ctle_msat2_98n ctle_tail_98n ctle_tail2_98n
let g1_msat_98n = @n.xafe.xg1.xcore.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg1.xcore.xm1.nsg13_lv_nmos[vdss]
let g1_msat2_98n = @n.xafe.xg1.xcore.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg1.xcore.xm2.nsg13_lv_nmos[vdss]
let g1_tail_98n = v(xafe.xg1.sp)
let g1_tail2_98n = v(xafe.xg1.sn)
print g1_msat_98n g1_msat2_98n g1_tail_98n g1_tail2_98n
let g2_msat_98n = @n.xafe.xg2.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm1.nsg13_lv_nmos[vdss]
let g2_msat2_98n = @n.xafe.xg2.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm2.nsg13_lv_nmos[vdss]
let g2_tail_98n = v(xafe.g2sp)
let g2_tail2_98n = v(xafe.g2sn)
print g2_msat_98n g2_msat2_98n g2_tail_98n g2_tail2_98n
.endc
.end
