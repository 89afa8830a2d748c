gain_ac -- gain stages: DC gain and -3 dB bandwidth on their real loads
* gain1 (itail 2.0 mA) and gain2 (2.5 mA) inside lane/afe.sp: gain1 drives
* gain2's gates plus 100 um of wire, gain2 drives the bank wire plus the 13
* slicer inputs (15 fF a side each until the slicer cell reports).  Each
* stage's transfer is v(out)/v(in) of that stage, so its real source (the
* stage before) and its real load are in place; input CMs are the real ones.
* The pads are driven by ideal sources at 0.95 V.  tbias: the bench stand-in
* afe_bias_standin.sp.
* Figures: g1_gdc_db, g1_g625_db, g1_bw_ghz, g2_gdc_db, g2_g625_db,
* g2_bw_ghz (-3 dB below the stage's DC gain).
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp
.include bench/decks/afe_bias_standin.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
Vicm icm 0 0.5
Vsp padp 0 dc 0.95 ac 0.5
Vsn padn 0 dc 0.95 ac -0.5
Xafe padp padn outp outn iref icm en vdd 0 afe
Csp outp 0 195f
Csn outn 0 195f

.control
set noaskquit
op
ac dec 100 1e6 50e9
let a1 = db((v(xafe.g1p) - v(xafe.g1n))/(v(xafe.c1p) - v(xafe.c1n)))
let a2 = db((v(outp) - v(outn))/(v(xafe.g1p) - v(xafe.g1n)))
let g1_gdc_db = real(a1[0])
let g2_gdc_db = real(a2[0])
let l1 = g1_gdc_db - 3
let l2 = g2_gdc_db - 3
meas ac g1_g625_db find a1 at=625e6
meas ac g2_g625_db find a2 at=625e6
meas ac f1 when a1=l1 fall=1
meas ac f2 when a2=l2 fall=1
let g1_bw_ghz = f1/1e9
let g2_bw_ghz = f2/1e9
print g1_gdc_db
print g1_bw_ghz
print g2_gdc_db
print g2_bw_ghz
.endc
.end
