afe_comp -- compression of each AFE stage at its real input peak (DC sweep)
* Each stage is driven alone by an ideal differential source at its real input
* CM and swept from 0 to its real peak (architecture, section 2; DR-2):
*   ctle  0.45 V diff at the pads (L3 + ISI), at input CM 0.92, 0.95, 0.98 V;
*   gain1 0.268 V in (0.30 V out / 1.12), gain2 0.268 V in -> ~0.30 V out.
* The gain stages' input CMs are the real ones, copied from a reference AFE at
* rest (xref) by voltage-controlled sources.  Compression = 1 - (secant gain
* at the peak)/(small-signal gain), in %; the small-signal gain is the secant
* over the first 0.5% of the sweep.  tbias: the bench stand-in
* afe_bias_standin.sp for the reference AFE; the stages under test get the
* same law from their own B sources.
* Figures: ctle_comp_pct_092, ctle_comp_pct, ctle_comp_pct_098, g1_comp_pct,
* g2_comp_pct, g2_out_pk_mv (gain2's output at its peak), and the incremental
* gain at the peak against the small-signal gain (*_dgain_pct).
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp
.include bench/decks/afe_bias_standin.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
Vicm icm 0 0.5
* reference AFE at rest: the real common modes of every stage
Vrp rp 0 0.95
Vrn rn 0 0.95
Xref rp rn rop ron iref icm en vdd 0 afe
* sweep variable: 0..1 = 0..peak of each stage
Vd vd 0 0

* CTLE at input CM 0.95, 0.92, 0.98 V; 0.45 V diff at vd = 1
Bb0 vdd ic0 I = ibias0*(1 + law_a*(temper-25) + law_b*(temper-25)^2)
Bb1 vdd ic1 I = ibias0*(1 + law_a*(temper-25) + law_b*(temper-25)^2)
Bb2 vdd ic2 I = ibias0*(1 + law_a*(temper-25) + law_b*(temper-25)^2)
Ec0p c0p 0 vol = '0.95 + 0.225*v(vd)'
Ec0n c0n 0 vol = '0.95 - 0.225*v(vd)'
Ec1p c1p 0 vol = '0.92 + 0.225*v(vd)'
Ec1n c1n 0 vol = '0.92 - 0.225*v(vd)'
Ec2p c2p 0 vol = '0.98 + 0.225*v(vd)'
Ec2n c2n 0 vol = '0.98 - 0.225*v(vd)'
Xc0 c0p c0n o0p o0n ic0 vdd 0 ctle
Xc1 c1p c1n o1p o1n ic1 vdd 0 ctle
Xc2 c2p c2n o2p o2n ic2 vdd 0 ctle
* gain1 at the CTLE's output CM, 0.268 V diff at vd = 1
Bb3 vdd ig1 I = ibias0*(1 + law_a*(temper-25) + law_b*(temper-25)^2)
Eg1p g1ip 0 vol = '(v(xref.c1p) + v(xref.c1n))/2 + 0.134*v(vd)'
Eg1n g1in 0 vol = '(v(xref.c1p) + v(xref.c1n))/2 - 0.134*v(vd)'
Xg1 g1ip g1in g1op g1on ig1 vdd 0 gain itail=2.0m
* gain2 at gain1's output CM, 0.268 V diff at vd = 1
Bb4 vdd ig2 I = ibias0*(1 + law_a*(temper-25) + law_b*(temper-25)^2)
Eg2p g2ip 0 vol = '(v(xref.g1p) + v(xref.g1n))/2 + 0.134*v(vd)'
Eg2n g2in 0 vol = '(v(xref.g1p) + v(xref.g1n))/2 - 0.134*v(vd)'
Xg2 g2ip g2in g2op g2on ig2 vdd 0 gain itail=2.5m

.control
set noaskquit
dc Vd 0 1 0.005
let y0 = v(o0p) - v(o0n)
let y1 = v(o1p) - v(o1n)
let y2 = v(o2p) - v(o2n)
let y3 = v(g1op) - v(g1on)
let y4 = v(g2op) - v(g2on)
let n = length(y0) - 1
* small-signal: secant over the first step (0.5% of the peak)
let ctle_comp_pct = 100*(1 - (y0[n] - y0[0])/((y0[1] - y0[0])*n))
let ctle_comp_pct_092 = 100*(1 - (y1[n] - y1[0])/((y1[1] - y1[0])*n))
let ctle_comp_pct_098 = 100*(1 - (y2[n] - y2[0])/((y2[1] - y2[0])*n))
let g1_comp_pct = 100*(1 - (y3[n] - y3[0])/((y3[1] - y3[0])*n))
let g2_comp_pct = 100*(1 - (y4[n] - y4[0])/((y4[1] - y4[0])*n))
let ctle_dgain_pct = 100*(1 - (y0[n] - y0[n-1])/(y0[1] - y0[0]))
let g1_dgain_pct = 100*(1 - (y3[n] - y3[n-1])/(y3[1] - y3[0]))
let g2_dgain_pct = 100*(1 - (y4[n] - y4[n-1])/(y4[1] - y4[0]))
let g2_out_pk_mv = 1000*(y4[n] - y4[0])
let ctle_out_pk_mv = 1000*(y0[n] - y0[0])
print ctle_comp_pct_092
print ctle_comp_pct
print ctle_comp_pct_098
print g1_comp_pct
print g2_comp_pct
print ctle_dgain_pct
print g1_dgain_pct
print g2_dgain_pct
print ctle_out_pk_mv
print g2_out_pk_mv
.endc
.end
