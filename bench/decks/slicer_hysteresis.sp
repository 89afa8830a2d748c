slicer hysteresis: threshold after a previous decision of 0 and after a previous 1
* Two slicers, trim code 0, zero reference, clock at 312.5 MHz.  Each
* bisection step is one transient of two evaluations: the first (edge at
* 0.1 ns) decides a forcing input of -50 mV (slicer a) or +50 mV (slicer b);
* at the falling edge (1.7 ns) the input steps to the test value, decided at
* the second edge (3.3 ns) and read 1.05 ns later.  Whatever the first
* decision leaves behind (SR latch state, incompletely reset integrating and
* latch nodes) acts on the second.  Ten steps over +-10 mV give 0.02 mV.
* Figures (mV): th_prev0, th_prev1, hysteresis_mv = th_prev1 - th_prev0.
.include cells/slicer.sp
* trim bias: flat iref as tbias makes it (V_R on R_R, rppd), 40 uA into a
* copy of dacbias's diode, the DACs' bias line
vir nir 0 0.478
xrir nir nim 0 rppd w=1u l=183.8u b=0
vim nim 0 0
fir 0 bias vim 4
xmbias bias bias 0 0 sg13_lv_nmos w=1u l=16u m=40
* reltol 1e-4, trtol 1: with the defaults a threshold moved 0.8 mV with the time step
.options reltol=1e-4 trtol=1
.param vcm=0.95
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.1n 60p 60p 1.54n 3.2n)
vr refr 0 {vcm}
vt0 vt0 0 0
vt1 vt1 0 0
* forcing input until 1.75 ns, then the test value (vt<i>)
vf0 vf0 0 pwl(0 1 1.75n 1 1.78n 0)
ep0 inp0 0 vol='vcm + (v(vf0)*(-0.05) + (1 - v(vf0))*v(vt0))/2'
en0 inn0 0 vol='vcm - (v(vf0)*(-0.05) + (1 - v(vf0))*v(vt0))/2'
ep1 inp1 0 vol='vcm + (v(vf0)*0.05 + (1 - v(vf0))*v(vt1))/2'
en1 inn1 0 vol='vcm - (v(vf0)*0.05 + (1 - v(vf0))*v(vt1))/2'
xa inp0 inn0 refr refr clk op0 on0 0 0 0 0 0 0 bias vdd 0 slicer
xb inp1 inn1 refr refr clk op1 on1 0 0 0 0 0 0 bias vdd 0 slicer
cl0 op0 0 4f
cl1 op1 0 4f
.control
let lo = vector(2)*0 - 0.01
let hi = vector(2)*0 + 0.01
repeat 10
  foreach i 0 1
    let m = (lo[$i] + hi[$i])/2
    alter vt$i dc = $&m
  end
  tran 20p 4.4n
  let vmid = 0.5*v(vdd)[0]
  meas tran f0 find v(op0) at=1.6n
  meas tran f1 find v(op1) at=1.6n
  if f0 > vmid
    echo "Error: forcing decision of slicer a is not 0"
  end
  if f1 < vmid
    echo "Error: forcing decision of slicer b is not 1"
  end
  foreach i 0 1
    meas tran o find v(op$i) at=4.35n
    let m = (lo[$i] + hi[$i])/2
    if o > vmid
      let hi[$i] = m
    else
      let lo[$i] = m
    end
  end
end
let th = 1000*(lo + hi)/2
let t0 = th[0]
let t1 = th[1]
let hy = t1 - t0
echo "th_prev0_mv = $&t0"
echo "th_prev1_mv = $&t1"
echo "hysteresis_mv = $&hy"
.endc
.end
