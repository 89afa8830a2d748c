tbias_step: vcm under load steps (loop stability of the class-AB vcm driver)
* From the settled state (en high), the vcm load steps 0 -> +0.6 mA (sourced out of vcm) at 1 us,
* -> -0.6 mA (sunk into vcm) at 3 us and -> 0 at 5 us, 1 ns edges, with the termination's
* decoupling modelled as an extra Cext on vcm (0 pF, then 50 pF). Figures per Cext: the extremes of
* vcm after each step, the final value of each segment and the time each step takes to settle within
* 2 mV of that value (a ringing or oscillating loop shows as a long settling time or a failed meas).
* Suffix _c0: Cext = 0 (1 fF), _c50: Cext = 50 pF. Transients of the steps are not a requirement
* (the far end's common mode is static); the settling shows the loops are stable.
.include cells/tbias.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
X1 en vdd 0 ictle_s ig1_s ig2_s iref_s vcm vcmo tbias
XLctle ictle_s ictle_s 0 0 sg13_lv_nmos w=2u l=0.5u
XLg1 ig1_s ig1_s 0 0 sg13_lv_nmos w=2u l=0.5u
XLg2 ig2_s ig2_s 0 0 sg13_lv_nmos w=2u l=0.5u
XLref iref_s iref_s 0 0 sg13_lv_nmos w=2u l=0.5u m=4
Iload vcm 0 pwl(0 0 1u 0 1.001u 0.6m 3u 0.6m 3.001u -0.6m 5u -0.6m 5.001u 0)
Cext vcm 0 1f

.control

alter Cext c = 1f
tran 0.2n 7u 0 1n
let vc = v(vcm)
meas tran v_src_min min vc from=1u to=3u
meas tran v_src_end find vc at=2.99u
meas tran v_snk_max max vc from=3u to=5u
meas tran v_snk_end find vc at=4.99u
meas tran v_rel_min min vc from=5u to=7u
meas tran v_rel_end find vc at=6.99u
let e1 = abs(vc - v_src_end)
let e2 = abs(vc - v_snk_end)
let e3 = abs(vc - v_rel_end)
meas tran ts1 when e1=2m cross=last from=1u to=2.99u
meas tran ts2 when e2=2m cross=last from=3u to=4.99u
meas tran ts3 when e3=2m cross=last from=5u to=6.99u
let t_src = ts1 - 1u
let t_snk = ts2 - 3u
let t_rel = ts3 - 5u
echo v_src_min_c0 = $&v_src_min
echo v_src_end_c0 = $&v_src_end
echo v_snk_max_c0 = $&v_snk_max
echo v_snk_end_c0 = $&v_snk_end
echo v_rel_min_c0 = $&v_rel_min
echo v_rel_end_c0 = $&v_rel_end
echo t_settle_src_c0 = $&t_src
echo t_settle_snk_c0 = $&t_snk
echo t_settle_rel_c0 = $&t_rel
wrdata tbias_step_c0.txt vc

alter Cext c = 50p
tran 0.2n 7u 0 1n
let vc = v(vcm)
meas tran v_src_min min vc from=1u to=3u
meas tran v_src_end find vc at=2.99u
meas tran v_snk_max max vc from=3u to=5u
meas tran v_snk_end find vc at=4.99u
meas tran v_rel_min min vc from=5u to=7u
meas tran v_rel_end find vc at=6.99u
let e1 = abs(vc - v_src_end)
let e2 = abs(vc - v_snk_end)
let e3 = abs(vc - v_rel_end)
meas tran ts1 when e1=2m cross=last from=1u to=2.99u
meas tran ts2 when e2=2m cross=last from=3u to=4.99u
meas tran ts3 when e3=2m cross=last from=5u to=6.99u
let t_src = ts1 - 1u
let t_snk = ts2 - 3u
let t_rel = ts3 - 5u
echo v_src_min_c50 = $&v_src_min
echo v_src_end_c50 = $&v_src_end
echo v_snk_max_c50 = $&v_snk_max
echo v_snk_end_c50 = $&v_snk_end
echo v_rel_min_c50 = $&v_rel_min
echo v_rel_end_c50 = $&v_rel_end
echo t_settle_src_c50 = $&t_src
echo t_settle_snk_c50 = $&t_snk
echo t_settle_rel_c50 = $&t_rel
wrdata tbias_step_c50.txt vc
.endc
.end
