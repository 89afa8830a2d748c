afe_op -- AFE operating point: common modes, load drops, tail VDS, saturation margins
* DR-2 check (architecture, section 2): VDS(tail) >= 0.2 V and every input
* device saturated at the outer peaks, at ss_hot with 105 C tails and ff_cold
* with -40 C tails (run this deck at each corner; the bench stand-in
* afe_bias_standin.sp shapes the tails x1.3 at 105 C, x0.8 at -40 C).
* The pads are driven by ideal sources: at rest (0.95 V each), then at the
* outer peak, 0.45 V differential at the pads (L3 + ISI), with the input CM at
* the ends of its range (0.92 V and 0.98 V).  At DC the CTLE passes 0.5 x the
* peak, so the gain stages see their DC-equivalent peaks at the same time
* (gain2 out ~0.28 V; gain_comp.sp takes gain2 to 0.30 V).
* Figures: cm_* (node common modes), drop_* (vdd - output CM a stage),
* *_itail (both tails, A), *_src_v (source node at rest), idd_ma, pdd_mw;
* per stage at each peak: *_tail_vds_*, *_tail_msat_* (VDS - VDSsat of the
* tails), *_in_msat_* (VDS - VDSsat of the input pair, least of the two).
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp
.include bench/decks/afe_bias_standin.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
Vicm icm 0 0.5
Vp padp 0 0.95
Vn padn 0 0.95
Xafe padp padn outp outn iref icm en vdd 0 afe
Csp outp 0 195f
Csn outn 0 195f

.control
set noaskquit
op
let vdd_v = v(vdd)
* --- at rest: common modes, drops, currents
let cm_pad = (v(padp) + v(padn))/2
let cm_ctle_out = (v(xafe.c1p) + v(xafe.c1n))/2
let cm_g1_out = (v(xafe.g1p) + v(xafe.g1n))/2
let cm_afe_out = (v(outp) + v(outn))/2
let drop_ctle = vdd_v - cm_ctle_out
let drop_g1 = vdd_v - cm_g1_out
let drop_g2 = vdd_v - cm_afe_out
let ctle_itail = @n.xafe.xctle.xmt1.nsg13_lv_nmos[ids] + @n.xafe.xctle.xmt2.nsg13_lv_nmos[ids]
let g1_itail = @n.xafe.xg1.xmt1.nsg13_lv_nmos[ids] + @n.xafe.xg1.xmt2.nsg13_lv_nmos[ids]
let g2_itail = @n.xafe.xg2.xmt1.nsg13_lv_nmos[ids] + @n.xafe.xg2.xmt2.nsg13_lv_nmos[ids]
let ctle_src_v = v(xafe.xctle.sp)
let g1_src_v = v(xafe.xg1.sp)
let g2_src_v = v(xafe.xg2.sp)
let idd_ma = -1000*i(vdd)
let pdd_mw = idd_ma*vdd_v
print cm_pad
print cm_ctle_out
print cm_g1_out
print cm_afe_out
print drop_ctle
print drop_g1
print drop_g2
print ctle_itail
print g1_itail
print g2_itail
print ctle_src_v
print g1_src_v
print g2_src_v
print idd_ma
print pdd_mw

alter Vp dc = 1.145
alter Vn dc = 0.695
op
* --- outer peak, input CM 0.92 V: padp 1.145 V, padn 0.695 V
let ctle_xm1_vds = @n.xafe.xctle.xm1.nsg13_lv_nmos[vds]
let ctle_xm1_m = @n.xafe.xctle.xm1.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm1.nsg13_lv_nmos[vdss]
let ctle_xm2_vds = @n.xafe.xctle.xm2.nsg13_lv_nmos[vds]
let ctle_xm2_m = @n.xafe.xctle.xm2.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm2.nsg13_lv_nmos[vdss]
let ctle_xmt1_vds = @n.xafe.xctle.xmt1.nsg13_lv_nmos[vds]
let ctle_xmt1_m = @n.xafe.xctle.xmt1.nsg13_lv_nmos[vds] - @n.xafe.xctle.xmt1.nsg13_lv_nmos[vdss]
let ctle_xmt2_vds = @n.xafe.xctle.xmt2.nsg13_lv_nmos[vds]
let ctle_xmt2_m = @n.xafe.xctle.xmt2.nsg13_lv_nmos[vds] - @n.xafe.xctle.xmt2.nsg13_lv_nmos[vdss]
let ctle_tail_vds_pk092 = min(ctle_xmt1_vds, ctle_xmt2_vds)
let ctle_tail_msat_pk092 = min(ctle_xmt1_m, ctle_xmt2_m)
let ctle_in_msat_pk092 = min(ctle_xm1_m, ctle_xm2_m)
print ctle_tail_vds_pk092
print ctle_tail_msat_pk092
print ctle_in_msat_pk092
let g1_xm1_vds = @n.xafe.xg1.xm1.nsg13_lv_nmos[vds]
let g1_xm1_m = @n.xafe.xg1.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg1.xm1.nsg13_lv_nmos[vdss]
let g1_xm2_vds = @n.xafe.xg1.xm2.nsg13_lv_nmos[vds]
let g1_xm2_m = @n.xafe.xg1.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg1.xm2.nsg13_lv_nmos[vdss]
let g1_xmt1_vds = @n.xafe.xg1.xmt1.nsg13_lv_nmos[vds]
let g1_xmt1_m = @n.xafe.xg1.xmt1.nsg13_lv_nmos[vds] - @n.xafe.xg1.xmt1.nsg13_lv_nmos[vdss]
let g1_xmt2_vds = @n.xafe.xg1.xmt2.nsg13_lv_nmos[vds]
let g1_xmt2_m = @n.xafe.xg1.xmt2.nsg13_lv_nmos[vds] - @n.xafe.xg1.xmt2.nsg13_lv_nmos[vdss]
let g1_tail_vds_pk092 = min(g1_xmt1_vds, g1_xmt2_vds)
let g1_tail_msat_pk092 = min(g1_xmt1_m, g1_xmt2_m)
let g1_in_msat_pk092 = min(g1_xm1_m, g1_xm2_m)
print g1_tail_vds_pk092
print g1_tail_msat_pk092
print g1_in_msat_pk092
let g2_xm1_vds = @n.xafe.xg2.xm1.nsg13_lv_nmos[vds]
let g2_xm1_m = @n.xafe.xg2.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm1.nsg13_lv_nmos[vdss]
let g2_xm2_vds = @n.xafe.xg2.xm2.nsg13_lv_nmos[vds]
let g2_xm2_m = @n.xafe.xg2.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm2.nsg13_lv_nmos[vdss]
let g2_xmt1_vds = @n.xafe.xg2.xmt1.nsg13_lv_nmos[vds]
let g2_xmt1_m = @n.xafe.xg2.xmt1.nsg13_lv_nmos[vds] - @n.xafe.xg2.xmt1.nsg13_lv_nmos[vdss]
let g2_xmt2_vds = @n.xafe.xg2.xmt2.nsg13_lv_nmos[vds]
let g2_xmt2_m = @n.xafe.xg2.xmt2.nsg13_lv_nmos[vds] - @n.xafe.xg2.xmt2.nsg13_lv_nmos[vdss]
let g2_tail_vds_pk092 = min(g2_xmt1_vds, g2_xmt2_vds)
let g2_tail_msat_pk092 = min(g2_xmt1_m, g2_xmt2_m)
let g2_in_msat_pk092 = min(g2_xm1_m, g2_xm2_m)
print g2_tail_vds_pk092
print g2_tail_msat_pk092
print g2_in_msat_pk092
alter Vp dc = 1.205
alter Vn dc = 0.755
op
* --- outer peak, input CM 0.98 V: padp 1.205 V, padn 0.755 V
let ctle_xm1_vds = @n.xafe.xctle.xm1.nsg13_lv_nmos[vds]
let ctle_xm1_m = @n.xafe.xctle.xm1.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm1.nsg13_lv_nmos[vdss]
let ctle_xm2_vds = @n.xafe.xctle.xm2.nsg13_lv_nmos[vds]
let ctle_xm2_m = @n.xafe.xctle.xm2.nsg13_lv_nmos[vds] - @n.xafe.xctle.xm2.nsg13_lv_nmos[vdss]
let ctle_xmt1_vds = @n.xafe.xctle.xmt1.nsg13_lv_nmos[vds]
let ctle_xmt1_m = @n.xafe.xctle.xmt1.nsg13_lv_nmos[vds] - @n.xafe.xctle.xmt1.nsg13_lv_nmos[vdss]
let ctle_xmt2_vds = @n.xafe.xctle.xmt2.nsg13_lv_nmos[vds]
let ctle_xmt2_m = @n.xafe.xctle.xmt2.nsg13_lv_nmos[vds] - @n.xafe.xctle.xmt2.nsg13_lv_nmos[vdss]
let ctle_tail_vds_pk098 = min(ctle_xmt1_vds, ctle_xmt2_vds)
let ctle_tail_msat_pk098 = min(ctle_xmt1_m, ctle_xmt2_m)
let ctle_in_msat_pk098 = min(ctle_xm1_m, ctle_xm2_m)
print ctle_tail_vds_pk098
print ctle_tail_msat_pk098
print ctle_in_msat_pk098
let g1_xm1_vds = @n.xafe.xg1.xm1.nsg13_lv_nmos[vds]
let g1_xm1_m = @n.xafe.xg1.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg1.xm1.nsg13_lv_nmos[vdss]
let g1_xm2_vds = @n.xafe.xg1.xm2.nsg13_lv_nmos[vds]
let g1_xm2_m = @n.xafe.xg1.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg1.xm2.nsg13_lv_nmos[vdss]
let g1_xmt1_vds = @n.xafe.xg1.xmt1.nsg13_lv_nmos[vds]
let g1_xmt1_m = @n.xafe.xg1.xmt1.nsg13_lv_nmos[vds] - @n.xafe.xg1.xmt1.nsg13_lv_nmos[vdss]
let g1_xmt2_vds = @n.xafe.xg1.xmt2.nsg13_lv_nmos[vds]
let g1_xmt2_m = @n.xafe.xg1.xmt2.nsg13_lv_nmos[vds] - @n.xafe.xg1.xmt2.nsg13_lv_nmos[vdss]
let g1_tail_vds_pk098 = min(g1_xmt1_vds, g1_xmt2_vds)
let g1_tail_msat_pk098 = min(g1_xmt1_m, g1_xmt2_m)
let g1_in_msat_pk098 = min(g1_xm1_m, g1_xm2_m)
print g1_tail_vds_pk098
print g1_tail_msat_pk098
print g1_in_msat_pk098
let g2_xm1_vds = @n.xafe.xg2.xm1.nsg13_lv_nmos[vds]
let g2_xm1_m = @n.xafe.xg2.xm1.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm1.nsg13_lv_nmos[vdss]
let g2_xm2_vds = @n.xafe.xg2.xm2.nsg13_lv_nmos[vds]
let g2_xm2_m = @n.xafe.xg2.xm2.nsg13_lv_nmos[vds] - @n.xafe.xg2.xm2.nsg13_lv_nmos[vdss]
let g2_xmt1_vds = @n.xafe.xg2.xmt1.nsg13_lv_nmos[vds]
let g2_xmt1_m = @n.xafe.xg2.xmt1.nsg13_lv_nmos[vds] - @n.xafe.xg2.xmt1.nsg13_lv_nmos[vdss]
let g2_xmt2_vds = @n.xafe.xg2.xmt2.nsg13_lv_nmos[vds]
let g2_xmt2_m = @n.xafe.xg2.xmt2.nsg13_lv_nmos[vds] - @n.xafe.xg2.xmt2.nsg13_lv_nmos[vdss]
let g2_tail_vds_pk098 = min(g2_xmt1_vds, g2_xmt2_vds)
let g2_tail_msat_pk098 = min(g2_xmt1_m, g2_xmt2_m)
let g2_in_msat_pk098 = min(g2_xm1_m, g2_xm2_m)
print g2_tail_vds_pk098
print g2_tail_msat_pk098
print g2_in_msat_pk098
.endc
.end
