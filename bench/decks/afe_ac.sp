afe_ac -- AFE small-signal gain from the pads to the slicer inputs
* Pads from 2 x 50 ohm at far-end CM 0.95 V with 200 fF a side; output load 248 fF a side
* (bank bus and 13 slicer inputs evaluating).
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp

.include cells/tbias.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* iref into a 0.5 V sink (the DACs' bias diode)
Vref iref 0 0.5
* source: far-end CM 0.95 V, +-0.5 V AC differential behind 2 x 50 ohm
Vsp sp 0 dc 0.95 ac 0.5
Vsn sn 0 dc 0.95 ac -0.5
Rsp sp padp 50
Rsn sn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
Xafe padp padn outp outn iref vcmo en vdd 0 afe
* bank bus and 13 slicer inputs a side
Csp outp 0 248f
Csn outn 0 248f

.control
set noaskquit
op
ac dec 100 1e6 20e9
let hp = (v(outp)-v(outn))/(v(padp)-v(padn))
let g = db(hp)
let h1 = (v(xafe.c1p)-v(xafe.c1n))/(v(padp)-v(padn))
let h2 = (v(xafe.g1p)-v(xafe.g1n))/(v(xafe.c1p)-v(xafe.c1n))
let h3 = (v(outp)-v(outn))/(v(xafe.g1p)-v(xafe.g1n))
let f = real(frequency)
meas ac afe_g312_db find g at=312.5e6
meas ac afe_g625_db find g at=625e6
let afe_gdc_db = g[0]
let afe_boost625_db = afe_g625_db - afe_gdc_db
let gmax = vecmax(real(g))
let afe_peak_db = gmax - real(g[0])
let ispk = real(g) ge (gmax - 1e-9)
let afe_fpk_mhz = vecmax(ispk*f)/1e6
let g3 = real(g[0]) - 3
meas ac bw when g=g3 fall=last
let afe_bw_ghz = bw/1e9
let ctle_gdc_db = db(h1[0])
let g1_gdc_db = db(h2[0])
let g2_gdc_db = db(h3[0])
print afe_gdc_db
print afe_g312_db
print afe_g625_db
print afe_boost625_db
print afe_peak_db
print afe_fpk_mhz
print afe_bw_ghz
print ctle_gdc_db
print g1_gdc_db
print g2_gdc_db
.endc
.end
