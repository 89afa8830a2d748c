gain_ac -- gain stages: DC and in-band gain, gain1's shelf, -3 dB bandwidth on their real loads
* Each stage from its own input to its output inside lane/afe.sp, so source and load are
* the real ones; pads from ideal sources at 0.95 V, output load 248 fF a side.
* In-band gain: a second ac with the shelf's capacitor shorted at the deck (Rshort).
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp
.include cells/tbias.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
Vsp padp 0 dc 0.95 ac 0.5
Vsn padn 0 dc 0.95 ac -0.5
Xafe padp padn outp outn iref vcmo en vdd 0 afe
Csp outp 0 248f
Csn outn 0 248f
Rshort xafe.xg1.za xafe.xg1.zb 1e12

.control
set noaskquit
op
ac dec 100 1e6 50e9
let a1 = db((v(xafe.g1p) - v(xafe.g1n))/(v(xafe.c1p) - v(xafe.c1n)))
let a2 = db((v(outp) - v(outn))/(v(xafe.g1p) - v(xafe.g1n)))
let g1_gdc_db = real(a1[0])
let g2_gdc_db = real(a2[0])
meas ac g1_g625_db find a1 at=625e6
meas ac g2_g625_db find a2 at=625e6
* shelf shorted: gain1's in-band gain
alter rshort = 1m
ac dec 100 1e6 50e9
let b1 = db((v(xafe.g1p) - v(xafe.g1n))/(v(xafe.c1p) - v(xafe.c1n)))
let g1_ginb_db = real(b1[0])
let g1_shelf_db = g1_ginb_db - ac1.g1_gdc_db
* shelf zero and pole: |H| sits halfway in dB at sqrt(f_z f_p), and f_p / f_z is the depth
setplot ac1
let lm = g1_gdc_db + ac2.g1_shelf_db/2
meas ac fm when a1=lm rise=1
let rz = 10^(ac2.g1_shelf_db/40)
let g1_shelf_zero_mhz = fm/rz/1e6
let g1_shelf_pole_mhz = fm*rz/1e6
* bandwidth: 3 dB under the in-band gain, above the shelf
let l1 = ac2.g1_ginb_db - 3
let l2 = g2_gdc_db - 3
meas ac f1 when a1=l1 fall=last
meas ac f2 when a2=l2 fall=1
let g1_bw_ghz = f1/1e9
let g2_bw_ghz = f2/1e9
let g1_ginb_db = ac2.g1_ginb_db
let g1_shelf_db = ac2.g1_shelf_db
print g1_gdc_db
print g1_ginb_db
print g1_shelf_db
print g1_shelf_zero_mhz
print g1_shelf_pole_mhz
print g1_bw_ghz
print g2_gdc_db
print g2_bw_ghz
.endc
.end
