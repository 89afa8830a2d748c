tbias_start: start-up from en, time to 1% settling of every output
* en rises (0 -> vdd, 100 ps edge) at 100 ns from the all-off state; loads as in tbias_dc. The final
* value of each output is its value at 3 us; t_<out> is the time after the en edge from which the
* output stays within 1 % of that value (ngspice meas 'cross=last' on the error); t_all is the
* largest. An output that never settles within 1 % has no last crossing and the meas fails.
.include cells/tbias.sp

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 100n 0 100.1n {vdd})
X1 en vdd 0 ictle_s ig1_s ig2_s iref_s vcm vcmo tbias

Vactle ictle_s ictle 0
XLctle ictle ictle 0 0 sg13_lv_nmos w=2u l=0.5u
Vag1 ig1_s ig1 0
XLg1 ig1 ig1 0 0 sg13_lv_nmos w=2u l=0.5u
Vag2 ig2_s ig2 0
XLg2 ig2 ig2 0 0 sg13_lv_nmos w=2u l=0.5u
Varef iref_s iref 0
XLref iref iref 0 0 sg13_lv_nmos w=2u l=0.5u m=4

.control
tran 0.5n 3u 0 2n
let ic = i(Vactle)
let ir = i(Varef)
let im = v(vcmo)
let vc = v(vcm)
let idd = -i(Vdd)
meas tran ic_end find ic at=2.99u
meas tran ir_end find ir at=2.99u
meas tran im_end find im at=2.99u
meas tran vc_end find vc at=2.99u
meas tran idd_off find idd at=90n
let e_ic = abs(ic / ic_end - 1)
let e_ir = abs(ir / ir_end - 1)
let e_im = abs(im / im_end - 1)
let e_vc = abs(vc / vc_end - 1)
meas tran tc_ictle when e_ic=0.01 cross=last
meas tran tc_iref when e_ir=0.01 cross=last
meas tran tc_vcmo when e_im=0.01 cross=last
meas tran tc_vcm when e_vc=0.01 cross=last
let t_ictle = tc_ictle - 100n
let t_iref = tc_iref - 100n
let t_vcmo = tc_vcmo - 100n
let t_vcm = tc_vcm - 100n
let t_all = t_ictle
if t_iref > t_all
  let t_all = t_iref
end
if t_vcmo > t_all
  let t_all = t_vcmo
end
if t_vcm > t_all
  let t_all = t_vcm
end
meas tran vcm_peak max vc from=100n to=3u
echo ictle_end = $&ic_end
echo iref_end = $&ir_end
echo vcmo_end = $&im_end
echo vcm_end = $&vc_end
echo idd_off = $&idd_off
echo vcm_peak = $&vcm_peak
echo t_ictle = $&t_ictle
echo t_iref = $&t_iref
echo t_vcmo = $&t_vcmo
echo t_vcm = $&t_vcm
echo t_all = $&t_all
wrdata tbias_start.txt ic ir im vc idd
.endc
.end
