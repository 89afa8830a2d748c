ctle_ac -- CTLE small-signal transfer on its real load
* Inputs from ideal sources at 0.95 V; the CTLE's load is gain1, gain2 and 248 fF a side.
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
ac dec 100 1e6 20e9
let g = db((v(xafe.c1p)-v(xafe.c1n))/(v(padp)-v(padn)))
let f = real(frequency)
meas ac ctle_g312_db find g at=312.5e6
meas ac ctle_g625_db find g at=625e6
let ctle_gdc_db = real(g[0])
let ctle_gpk_db = vecmax(real(g))
let ctle_peak_db = ctle_gpk_db - ctle_gdc_db
let ispk = real(g) ge (ctle_gpk_db - 1e-9)
let ctle_fpk_mhz = vecmax(ispk*f)/1e6
let ctle_boost625_db = ctle_g625_db - ctle_gdc_db
print ctle_gdc_db
print ctle_g312_db
print ctle_g625_db
print ctle_gpk_db
print ctle_peak_db
print ctle_fpk_mhz
print ctle_boost625_db
.endc
.end
