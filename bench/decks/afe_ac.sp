afe_ac -- AFE small-signal gain from the pads to the slicer inputs
* The pads are driven differentially from 100 ohm (2 x 50 ohm, far-end common
* mode 0.95 V) with 200 fF of pad and ESD a side; the outputs carry the 13
* slicer inputs (15 fF a side each, until the slicer cell reports its own).
* tbias is the bench stand-in afe_bias_standin.sp (ideal currents, tails'
* law as a parameter) until cells/tbias.sp exists; afe_tbias.sp runs the real one.
* Figures: afe_gdc_db, afe_g312_db, afe_g625_db (|v(out)/v(pad)|, dB),
* afe_peak_db (max over frequency minus DC), afe_fpk_mhz, afe_bw_ghz (-3 dB
* below DC, upper), and the stage-by-stage DC gains.
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp

.include bench/decks/afe_bias_standin.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* iref/icm land on the DACs' diodes: stand-in 0.5 V sinks
Vref iref 0 0.5
Vicm icm 0 0.5
* source: far-end CM 0.95 V, +-0.5 V AC differential behind 2 x 50 ohm
Vsp sp 0 dc 0.95 ac 0.5
Vsn sn 0 dc 0.95 ac -0.5
Rsp sp padp 50
Rsn sn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
Xafe padp padn outp outn iref icm en vdd 0 afe
* 13 slicer inputs a side at 15 fF
Csp outp 0 195f
Csn outn 0 195f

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
print afe_peak_db
print afe_fpk_mhz
print afe_bw_ghz
print ctle_gdc_db
print g1_gdc_db
print g2_gdc_db
.endc
.end
