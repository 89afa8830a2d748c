tbias_sensor: the sensor and current-control signals (the source's Figs. 4.20 and 4.22) at -40, 25, 105 C
* Operating points of the tbias cell (en high, the tbias_dc diode loads) at three temperatures:
*   ufix_T   U_FIX, strong-inversion diode XNs (10 uA, 2/2)        [V]
*   uvar_T   U_VAR, weak-inversion diode XNw (25 x 2/2)              [V]
*   dv_T     U_FIX - U_VAR, the control voltage                      [V]
*   it_T     I_T = current of XNw = dV / R_T                         [A]
*   iu_T     I_u = current of XMT, the unit the shaped outputs copy  [A]
*   if_T     I_F = I_T - I_u, the current R_F takes off (from vdd)   [A]
*   p        I_T / I_u at 25 C, the design ratio that sets the slope
*   vcm_T    the vcm output (no load)                                 [V]
* T is m40, 25, 105. Device currents are read at operating points (option temp), not in a .dc temp
* sweep, because the OSDI instance quantities are not updated along a temperature sweep.
.include cells/tbias.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
X1 en vdd 0 ictle ig1 ig2 iref vcm vcmo tbias
XLctle ictle ictle 0 0 sg13_lv_nmos w=2u l=0.5u
XLg1 ig1 ig1 0 0 sg13_lv_nmos w=2u l=0.5u
XLg2 ig2 ig2 0 0 sg13_lv_nmos w=2u l=0.5u
XLref iref iref 0 0 sg13_lv_nmos w=2u l=0.5u m=4

.control
option temp=-40
op
let ufix_m40 = v(x1.ufix)
let uvar_m40 = v(x1.wv)
let dv_m40 = ufix_m40 - uvar_m40
let it_m40 = abs(@n.x1.xnw.nsg13_lv_nmos[ids])
let iu_m40 = abs(@n.x1.xmt.nsg13_lv_pmos[ids])
let if_m40 = it_m40 - iu_m40
let vcm_m40 = v(vcm)
set s_ufix_m40 = $&ufix_m40
set s_uvar_m40 = $&uvar_m40
set s_dv_m40 = $&dv_m40
set s_it_m40 = $&it_m40
set s_iu_m40 = $&iu_m40
set s_if_m40 = $&if_m40
set s_vcm_m40 = $&vcm_m40
option temp=25
op
let ufix_25 = v(x1.ufix)
let uvar_25 = v(x1.wv)
let dv_25 = ufix_25 - uvar_25
let it_25 = abs(@n.x1.xnw.nsg13_lv_nmos[ids])
let iu_25 = abs(@n.x1.xmt.nsg13_lv_pmos[ids])
let if_25 = it_25 - iu_25
let vcm_25 = v(vcm)
set s_ufix_25 = $&ufix_25
set s_uvar_25 = $&uvar_25
set s_dv_25 = $&dv_25
set s_it_25 = $&it_25
set s_iu_25 = $&iu_25
set s_if_25 = $&if_25
set s_vcm_25 = $&vcm_25
option temp=105
op
let ufix_105 = v(x1.ufix)
let uvar_105 = v(x1.wv)
let dv_105 = ufix_105 - uvar_105
let it_105 = abs(@n.x1.xnw.nsg13_lv_nmos[ids])
let iu_105 = abs(@n.x1.xmt.nsg13_lv_pmos[ids])
let if_105 = it_105 - iu_105
let vcm_105 = v(vcm)
set s_ufix_105 = $&ufix_105
set s_uvar_105 = $&uvar_105
set s_dv_105 = $&dv_105
set s_it_105 = $&it_105
set s_iu_105 = $&iu_105
set s_if_105 = $&if_105
set s_vcm_105 = $&vcm_105
let p = $s_it_25 / $s_iu_25
let dv_lo = $s_dv_m40 / $s_dv_25
let dv_hi = $s_dv_105 / $s_dv_25
let iu_lo = $s_iu_m40 / $s_iu_25
let iu_hi = $s_iu_105 / $s_iu_25
echo ufix_m40 = $s_ufix_m40
echo ufix_25 = $s_ufix_25
echo ufix_105 = $s_ufix_105
echo uvar_m40 = $s_uvar_m40
echo uvar_25 = $s_uvar_25
echo uvar_105 = $s_uvar_105
echo dv_m40 = $s_dv_m40
echo dv_25 = $s_dv_25
echo dv_105 = $s_dv_105
echo dv_lo = $&dv_lo
echo dv_hi = $&dv_hi
echo it_m40 = $s_it_m40
echo it_25 = $s_it_25
echo it_105 = $s_it_105
echo iu_m40 = $s_iu_m40
echo iu_25 = $s_iu_25
echo iu_105 = $s_iu_105
echo if_m40 = $s_if_m40
echo if_25 = $s_if_25
echo if_105 = $s_if_105
echo p = $&p
echo iu_lo = $&iu_lo
echo iu_hi = $&iu_hi
echo vcm_m40 = $s_vcm_m40
echo vcm_25 = $s_vcm_25
echo vcm_105 = $s_vcm_105
.endc
.end
