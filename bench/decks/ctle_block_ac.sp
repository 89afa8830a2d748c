ctle_block_ac -- the drawn CTLE's peaking on its real load
* Load: gain1 as in lane/afe.sp on 20 fF a side of wire, gain1 on gain2 and its wire as there,
* gain2 on 248 fF a side (the slicer bank). Inputs from ideal sources at 0.95 V.
.include cells/ctle.sp
.include cells/gain.sp

Vdd vdd 0 {vdd}
* bias: 25 uA into the CTLE's diode, 2 mA and 2.5 mA tails for the gains
Ib vdd ibias 25u
Ib1 vdd ig1 25u
Ib2 vdd ig2 25u
Vsp inp 0 dc 0.95 ac 0.5
Vsn inn 0 dc 0.95 ac -0.5
Xdut inp inn outp outn ibias vdd 0 ctle
* wire: CTLE outputs to gain1's gates, 100 um of Metal3 -> 20 fF a side
Cw11 outp 0 20f
Cw12 outn 0 20f
Xg1 outp outn g1p g1n ig1 vdd 0 gain itail=2.0m rl=8.9u rs=4.9u rh=0.62u wp=48u rz=7.0u cz=72.4u ch=11u
Xg2 g1p g1n g2p g2n ig2 g2sp g2sn vdd 0 gain_core itail=2.5m rl=8.6u rs=2.35u rh=0.62u wp=40u
* wire: gain1's loads to its drains and on to gain2's gates, 130 um of Metal3 -> 26 fF a side
Cw21 g1p 0 26f
Cw22 g1n 0 26f
Csp g2p 0 248f
Csn g2n 0 248f

.control
set noaskquit
op
ac dec 100 1e6 20e9
let g = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let f = real(frequency)
let gdc_db = real(g[0])
let gpk_db = vecmax(real(g))
let peaking_db = gpk_db - gdc_db
let ispk = real(g) ge (gpk_db - 1e-9)
let fpk_mhz = vecmax(ispk*f)/1e6
meas ac g625_db find g at=625e6
let boost625_db = g625_db - gdc_db
print gdc_db
print peaking_db
print fpk_mhz
print boost625_db
.endc
.end
