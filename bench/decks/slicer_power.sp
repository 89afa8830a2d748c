slicer supply power at 312.5 MHz
* Three slicers, each with its own vdd and clock source so each is measured
* alone: (a) input alternating +-50 mV every cycle (a decision change each
* cycle, the worst case for the SR latch), trim code 0; (b) input fixed at
* +50 mV, trim code 0; (c) as (a) with trim code +31 (16 capacitor units
* switched every cycle).  Average over four cycles after the first.
* p_<case>_uw: power from vdd.  c_clk_ff: charge the clock source puts into
* one clk pin on a rising edge / vdd; p_clk_uw = c_clk * vdd^2 * 312.5 MHz is
* what a CMOS clock driver dissipates for it (budgeted in clkbuf, not here;
* an ideal source gets its energy back, so its own average power says nothing).
.include cells/slicer.sp
* trim bias: flat iref as tbias makes it (V_R on R_R, rppd), 40 uA into a
* copy of dacbias's diode, the DACs' bias line
vir nir 0 0.478
xrir nir nim 0 rppd w=1u l=183.8u b=0
vim nim 0 0
fir 0 bias vim 4
xmbias bias bias 0 0 sg13_lv_nmos w=1u l=16u m=40
.param vcm=0.95
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vclka clka 0 pulse(0 {vdd} 1.6n 60p 60p 1.54n 3.2n)
vclkb clkb 0 pulse(0 {vdd} 1.6n 60p 60p 1.54n 3.2n)
vclkc clkc 0 pulse(0 {vdd} 1.6n 60p 60p 1.54n 3.2n)
vd vd 0 pulse(0.05 -0.05 3.2n 30p 30p 3.17n 6.4n)
ep inp 0 vol='vcm + v(vd)/2'
en inn 0 vol='vcm - v(vd)/2'
ep2 inp2 0 vol='vcm + 0.025'
en2 inn2 0 vol='vcm - 0.025'
vr refr 0 {vcm}
xa inp inn refr refr clka opa ona 0 0 0 0 0 0 bias vdda 0 slicer
xb inp2 inn2 refr refr clkb opb onb 0 0 0 0 0 0 bias vddb 0 slicer
xc inp inn refr refr clkc opc onc 0 vddc vddc vddc vddc vddc bias vddc 0 slicer
cla opa 0 4f
clb opb 0 4f
clc opc 0 4f
.control
tran 5p 16n
meas tran ia avg i(vdda) from=3.2n to=16n
meas tran ib avg i(vddb) from=3.2n to=16n
meas tran ic avg i(vddc) from=3.2n to=16n
meas tran qk integ i(vclka) from=4.75n to=5.1n
let v0 = v(vdda)[0]
let pa = -1e6*ia*v0
let pb = -1e6*ib*v0
let pc = -1e6*ic*v0
let ck = -qk/v0
let ckf = 1e15*ck
let pk = 1e6*ck*v0*v0*312.5e6
echo "c_clk_ff = $&ckf"
echo "p_toggle_uw = $&pa"
echo "p_static_uw = $&pb"
echo "p_toggle_trim31_uw = $&pc"
echo "p_clk_uw = $&pk"
.endc
.end
