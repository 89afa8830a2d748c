afe_tbias -- the AFE with the real tbias cell: bias law, common modes, gain
* lane/afe.sp with cells/tbias.sp (no stand-in).  The pads are driven
* differentially from 100 ohm (2 x 50 ohm, far-end CM 0.95 V) with 200 fF of
* pad and ESD a side; the outputs carry the 13 slicer inputs (15 fF a side
* each).  iref and icm land on 0.5 V sinks standing in for the DACs' diodes.
* Run at each corner and at --temp -40, 25, 105 for the law over temperature.
* Figures: ictle_ua, ig1_ua, ig2_ua (tbias outputs into the mirrors), iref_ua,
* icm_ua, vcm_v (tap), ctle_itail_ma, g1_itail_ma, g2_itail_ma, drop_ctle,
* drop_g2, cm_afe_out, ctle_tail_vds (at rest), idd_ma (AFE with tbias),
* afe_gdc_db, afe_g312_db (|v(out)/v(pad)|); in a DC sweep to ~0.45 V diff
* at the pads: pad_pk_mv, out_pk_mv, ctle_/g1_/g2_/afe_comp_pct (1 - secant
* gain at the peak / small-signal gain, each stage from its own input).
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include cells/tbias.sp
.include lane/afe.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
Vicm icm 0 0.5
* source: 0.95 V far-end CM; Vd (DC) sweeps the open-circuit differential
* voltage for the compression figures, the AC drive is +-0.5 V
Vd vd 0 0
Esp sp0 0 vol = '0.95 + v(vd)/2'
Esn sn0 0 vol = '0.95 - v(vd)/2'
Vsp sp sp0 dc 0 ac 0.5
Vsn sn sn0 dc 0 ac -0.5
Rsp sp padp 50
Rsn sn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
Xafe padp padn outp outn iref icm en vdd 0 afe
Csp outp 0 195f
Csn outn 0 195f

.control
set noaskquit
op
let ictle_ua = 1e6*@n.xafe.xctle.xmd.nsg13_lv_nmos[ids]
let ig1_ua = 1e6*@n.xafe.xg1.xmd.nsg13_lv_nmos[ids]
let ig2_ua = 1e6*@n.xafe.xg2.xmd.nsg13_lv_nmos[ids]
let iref_ua = 1e6*i(vref)
let icm_ua = 1e6*i(vicm)
let vcm_v = v(xafe.vcm)
let ctle_itail_ma = 1e3*(@n.xafe.xctle.xmt1.nsg13_lv_nmos[ids] + @n.xafe.xctle.xmt2.nsg13_lv_nmos[ids])
let g1_itail_ma = 1e3*(@n.xafe.xg1.xmt1.nsg13_lv_nmos[ids] + @n.xafe.xg1.xmt2.nsg13_lv_nmos[ids])
let g2_itail_ma = 1e3*(@n.xafe.xg2.xmt1.nsg13_lv_nmos[ids] + @n.xafe.xg2.xmt2.nsg13_lv_nmos[ids])
let cm_afe_out = (v(outp) + v(outn))/2
let drop_ctle = v(vdd) - (v(xafe.c1p) + v(xafe.c1n))/2
let drop_g2 = v(vdd) - cm_afe_out
let ctle_tail_vds = v(xafe.xctle.sp)
let idd_ma = -1e3*i(vdd)
print ictle_ua
print ig1_ua
print ig2_ua
print iref_ua
print icm_ua
print vcm_v
print ctle_itail_ma
print g1_itail_ma
print g2_itail_ma
print drop_ctle
print drop_g2
print cm_afe_out
print ctle_tail_vds
print idd_ma
ac dec 50 1e6 10e9
let g = db((v(outp) - v(outn))/(v(padp) - v(padn)))
let afe_gdc_db = real(g[0])
meas ac afe_g312_db find g at=312.5e6
print afe_gdc_db
* compression in the chain: open-circuit drive 0..0.92 V diff, i.e. about
* 0..0.45 V at the pads; per stage, secant gain at the end against the first
* step (each stage at the peak the chain gives it: gain2 reaches ~0.27 V)
dc Vd 0 0.92 0.0046
let x0 = v(padp) - v(padn)
let x1 = v(xafe.c1p) - v(xafe.c1n)
let x2 = v(xafe.g1p) - v(xafe.g1n)
let x3 = v(outp) - v(outn)
let n = length(x0) - 1
let pad_pk_mv = 1000*(x0[n] - x0[0])
let out_pk_mv = 1000*(x3[n] - x3[0])
let ctle_comp_pct = 100*(1 - ((x1[n]-x1[0])/(x0[n]-x0[0]))/((x1[1]-x1[0])/(x0[1]-x0[0])))
let g1_comp_pct = 100*(1 - ((x2[n]-x2[0])/(x1[n]-x1[0]))/((x2[1]-x2[0])/(x1[1]-x1[0])))
let g2_comp_pct = 100*(1 - ((x3[n]-x3[0])/(x2[n]-x2[0]))/((x3[1]-x3[0])/(x2[1]-x2[0])))
let afe_comp_pct = 100*(1 - ((x3[n]-x3[0])/(x0[n]-x0[0]))/((x3[1]-x3[0])/(x0[1]-x0[0])))
print pad_pk_mv
print out_pk_mv
print ctle_comp_pct
print g1_comp_pct
print g2_comp_pct
print afe_comp_pct
.endc
.end
