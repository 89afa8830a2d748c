gain_ac -- gain stages: DC gain and -3 dB bandwidth on their real loads
* Each stage from its own input to its output inside lane/afe.sp, so source and load are
* the real ones; pads from ideal sources at 0.95 V, output load 248 fF a side.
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
