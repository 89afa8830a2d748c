tbias_dc: output currents and vcm over -40..105 C (5 C steps) into the receiving cells' diode loads
* Loads: each tail reference into one diode-connected sg13_lv_nmos 2/0.5 (the ctle / gain mirror
* diodes); iref into four 2/0.5 diodes in parallel; vcmo drives gates only (no load).
* vcm is loaded with 0, +0.6 mA (sourced out of vcm) and -0.6 mA (sunk into vcm).
* Figures: *_i25 [A] at 25 C, *_lo = I(-40)/I(25), *_hi = I(105)/I(25), iref_spread_pct =
* (max - min)/I(25) over the sweep, irefr_spread_pct = the same for iref * R (rppd), which is what the
* DAC thresholds see, vcm min/max per load, vcmo at 25 C and its range, supply current, and vsd_*_min = the least voltage
* left across the output source (vdd minus the highest load-diode voltage over the sweep).
.include cells/tbias.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
X1 en vdd 0 ictle_s ig1_s ig2_s iref_s vcm vcmo tbias

Vactle ictle_s ictle 0
XLctle ictle ictle 0 0 sg13_lv_nmos w=2u l=0.5u
Vag1 ig1_s ig1 0
XLg1 ig1 ig1 0 0 sg13_lv_nmos w=2u l=0.5u
Vag2 ig2_s ig2 0
XLg2 ig2 ig2 0 0 sg13_lv_nmos w=2u l=0.5u
Varef iref_s iref 0
XLref iref iref 0 0 sg13_lv_nmos w=2u l=0.5u m=4
Iload vcm 0 dc 0

* rppd probe for iref * R: the same rppd as R_R, 1 V across it
Vrp rp 0 1
XRp rp 0 0 rppd w=1u l=183.8u b=0

.control
set wr_singlescale
dc temp -40 105 5
let tv = "temp-sweep"
let temp_first = tv[0]
let temp_25 = tv[13]
let temp_last = tv[29]
echo temp_first = $&temp_first
echo temp_25 = $&temp_25
echo temp_last = $&temp_last
let ic = i(Vactle)
let ig1 = i(Vag1)
let ig2 = i(Vag2)
let ir = i(Varef)
let vo = v(vcmo)
let irr = -i(Varef) / i(Vrp)
let ictle_i25 = ic[13]
let ictle_lo = ic[0] / ic[13]
let ictle_hi = ic[29] / ic[13]
let ig1_i25 = ig1[13]
let ig2_i25 = ig2[13]
let ig2_hi = ig2[29] / ig2[13]
let vcmo_25 = vo[13]
let vcmo_min = vecmin(vo)
let vcmo_max = vecmax(vo)
let iref_i25 = ir[13]
let iref_spread_pct = 100 * (vecmax(ir) - vecmin(ir)) / ir[13]
let irefr_spread_pct = 100 * (vecmax(irr) - vecmin(irr)) / irr[13]
let idd_25 = -i(Vdd)[13]
let idd_max = vecmax(-i(Vdd))
let vcm0_min = vecmin(v(vcm))
let vcm0_max = vecmax(v(vcm))
let vsd_ictle_min = vecmin(v(vdd) - v(ictle))
let vsd_iref_min = vecmin(v(vdd) - v(iref))
echo ictle_i25 = $&ictle_i25
echo ictle_lo = $&ictle_lo
echo ictle_hi = $&ictle_hi
echo ig1_i25 = $&ig1_i25
echo ig2_i25 = $&ig2_i25
echo ig2_hi = $&ig2_hi
echo vcmo_25 = $&vcmo_25
echo vcmo_min = $&vcmo_min
echo vcmo_max = $&vcmo_max
echo iref_i25 = $&iref_i25
echo iref_spread_pct = $&iref_spread_pct
echo irefr_spread_pct = $&irefr_spread_pct
echo idd_25 = $&idd_25
echo idd_max = $&idd_max
echo vcm0_min = $&vcm0_min
echo vcm0_max = $&vcm0_max
echo vsd_ictle_min = $&vsd_ictle_min
echo vsd_iref_min = $&vsd_iref_min
let iddv = -i(Vdd)
wrdata tbias_dc_noload.txt ic ig1 ig2 ir vo irr v(vcm) iddv

alter Iload dc = 0.6m
dc temp -40 105 5
let vcmsrc_min = vecmin(v(vcm))
let vcmsrc_max = vecmax(v(vcm))
let idd_src_max = vecmax(-i(Vdd))
echo vcmsrc_min = $&vcmsrc_min
echo vcmsrc_max = $&vcmsrc_max
echo idd_src_max = $&idd_src_max

alter Iload dc = -0.6m
dc temp -40 105 5
let vcmsnk_min = vecmin(v(vcm))
let vcmsnk_max = vecmax(v(vcm))
echo vcmsnk_min = $&vcmsnk_min
echo vcmsnk_max = $&vcmsnk_max

* split of the supply current at 25 C, no load: the vcm driver's branches (XMtop, XMg + XPm = I_b0,
* XPd, the OTA_V tail XMv5) against the rest (sensor, amplifiers, current outputs)
alter Iload dc = 0
option temp=25
op
let i_top = abs(@n.x1.xmtop.nsg13_lv_pmos[ids])
let i_b0 = abs(@n.x1.xmg.nsg13_lv_pmos[ids]) + abs(@n.x1.xpm.nsg13_lv_pmos[ids])
let i_sense = abs(@n.x1.xpd.nsg13_lv_pmos[ids])
let i_otav = abs(@n.x1.xmv5.nsg13_lv_pmos[ids])
let idd_op = -i(Vdd)
let idd_vcm = i_top + i_b0 + i_sense + i_otav
let idd_main = idd_op - idd_vcm
echo idd_op = $&idd_op
echo idd_vcmdrv = $&idd_vcm
echo idd_main = $&idd_main
.endc
.end
