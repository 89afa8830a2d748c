ctle_ac -- CTLE small-signal transfer on its real load
* The CTLE is the one inside lane/afe.sp, so its load is gain1 (loaded in turn
* by gain2 and the 13 slicer inputs, 15 fF a side each) plus the wire between
* them.  Its inputs are driven by ideal sources at the input CM 0.95 V (the
* termination is in parallel and does not matter to an ideal drive).
* tbias: the bench stand-in afe_bias_standin.sp.
* Figures: ctle_gdc_db (DC), ctle_g312_db, ctle_g625_db, ctle_gpk_db (max),
* ctle_peak_db (max - DC), ctle_fpk_mhz (frequency of the max),
* ctle_boost625_db (625 MHz - DC).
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
