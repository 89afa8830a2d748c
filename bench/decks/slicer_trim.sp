slicer trim step and range: input threshold by bisection at trim codes 0, +1, -1, +31, -31, zero reference and 187 mV reference
* Ten slicers share one clock.  Each has its own DC input (inp - inn = vd<i>,
* common mode vcm) and a fixed trim code; the reference pair is at 0
* (instances 0..4) or at +187 mV (5..9).  One bisection step = one transient
* from the reset state (clk low at t = 0, rising at 0.1 ns) read 1.05 ns after
* the edge, so a near-threshold decision has time to resolve.  Ten steps
* halve each bracket to <= 0.07 mV.  A result at the edge of its bracket
* prints an Error line (the bench then fails).
* Codes: trim5 sign (1 = negative), trim4..trim0 magnitude; +31 = 011111.
* Figures (mV): th<i> thresholds; trim_step_mv = mean one-sided step at +-1,
* trim_range_pos_mv = th(0) - th(+31), trim_range_neg_mv = th(-31) - th(0),
* and the same with suffix _ref at 187 mV; ref_gain = (th_ref(0) - th(0))/187.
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
.param vcm=0.95 rcm=0.95 vref=0.187
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.1n 60p 60p 1.54n 3.2n)
vrp0 refp0 0 {rcm}
vrn0 refn0 0 {rcm}
vrp1 refp1 0 {rcm + vref/2}
vrn1 refn1 0 {rcm - vref/2}
* outp load: 4 fF (wire to the retimer and its input, as in lane/slicers.sp)
vd0 vd0 0 0
ep0 inp0 0 vol='vcm + v(vd0)/2'
en0 inn0 0 vol='vcm - v(vd0)/2'
xs0 inp0 inn0 refp0 refn0 clk op0 on0 0 0 0 0 0 0 bias vdd 0 slicer
cl0 op0 0 4f
vd1 vd1 0 0
ep1 inp1 0 vol='vcm + v(vd1)/2'
en1 inn1 0 vol='vcm - v(vd1)/2'
xs1 inp1 inn1 refp0 refn0 clk op1 on1 0 0 0 0 0 vdd bias vdd 0 slicer
cl1 op1 0 4f
vd2 vd2 0 0
ep2 inp2 0 vol='vcm + v(vd2)/2'
en2 inn2 0 vol='vcm - v(vd2)/2'
xs2 inp2 inn2 refp0 refn0 clk op2 on2 vdd 0 0 0 0 vdd bias vdd 0 slicer
cl2 op2 0 4f
vd3 vd3 0 0
ep3 inp3 0 vol='vcm + v(vd3)/2'
en3 inn3 0 vol='vcm - v(vd3)/2'
xs3 inp3 inn3 refp0 refn0 clk op3 on3 0 vdd vdd vdd vdd vdd bias vdd 0 slicer
cl3 op3 0 4f
vd4 vd4 0 0
ep4 inp4 0 vol='vcm + v(vd4)/2'
en4 inn4 0 vol='vcm - v(vd4)/2'
xs4 inp4 inn4 refp0 refn0 clk op4 on4 vdd vdd vdd vdd vdd vdd bias vdd 0 slicer
cl4 op4 0 4f
vd5 vd5 0 0
ep5 inp5 0 vol='vcm + v(vd5)/2'
en5 inn5 0 vol='vcm - v(vd5)/2'
xs5 inp5 inn5 refp1 refn1 clk op5 on5 0 0 0 0 0 0 bias vdd 0 slicer
cl5 op5 0 4f
vd6 vd6 0 0
ep6 inp6 0 vol='vcm + v(vd6)/2'
en6 inn6 0 vol='vcm - v(vd6)/2'
xs6 inp6 inn6 refp1 refn1 clk op6 on6 0 0 0 0 0 vdd bias vdd 0 slicer
cl6 op6 0 4f
vd7 vd7 0 0
ep7 inp7 0 vol='vcm + v(vd7)/2'
en7 inn7 0 vol='vcm - v(vd7)/2'
xs7 inp7 inn7 refp1 refn1 clk op7 on7 vdd 0 0 0 0 vdd bias vdd 0 slicer
cl7 op7 0 4f
vd8 vd8 0 0
ep8 inp8 0 vol='vcm + v(vd8)/2'
en8 inn8 0 vol='vcm - v(vd8)/2'
xs8 inp8 inn8 refp1 refn1 clk op8 on8 0 vdd vdd vdd vdd vdd bias vdd 0 slicer
cl8 op8 0 4f
vd9 vd9 0 0
ep9 inp9 0 vol='vcm + v(vd9)/2'
en9 inn9 0 vol='vcm - v(vd9)/2'
xs9 inp9 inn9 refp1 refn1 clk op9 on9 vdd vdd vdd vdd vdd vdd bias vdd 0 slicer
cl9 op9 0 4f
.control
* brackets (V): codes 0, +1, -1 within +-15 mV of the reference; +31 / -31
* within 40..110 mV (zero reference) or 40..160 mV (187 mV reference) below /
* above it
let lo = vector(10)*0
let hi = vector(10)*0
let lo[0] = -0.015
let hi[0] = 0.015
let lo[1] = -0.015
let hi[1] = 0.015
let lo[2] = -0.015
let hi[2] = 0.015
let lo[3] = -0.110
let hi[3] = -0.040
let lo[4] = 0.040
let hi[4] = 0.110
foreach i 5 6 7
  let j = $i - 5
  let lo[$i] = lo[j] + 0.187
  let hi[$i] = hi[j] + 0.187
end
let lo[8] = 0.187 - 0.160
let hi[8] = 0.187 - 0.040
let lo[9] = 0.187 + 0.040
let hi[9] = 0.187 + 0.160
let lo0 = lo
let hi0 = hi
repeat 10
  foreach i 0 1 2 3 4 5 6 7 8 9
    let m = (lo[$i] + hi[$i])/2
    alter vd$i dc = $&m
  end
  tran 20p 1.2n
  let vmid = 0.5*v(vdd)[0]
  foreach i 0 1 2 3 4 5 6 7 8 9
    meas tran o find v(op$i) at=1.15n
    let m = (lo[$i] + hi[$i])/2
    if o > vmid
      let hi[$i] = m
    else
      let lo[$i] = m
    end
  end
end
let th = 1000*(lo + hi)/2
let res = 1000*(hi - lo)
foreach i 0 1 2 3 4 5 6 7 8 9
  let t = th[$i]
  echo "th$i = $&t"
  if (th[$i] - 1000*lo0[$i]) < 2*res[$i]
    echo "Error: threshold $i at the low edge of its bracket"
  end
  if (1000*hi0[$i] - th[$i]) < 2*res[$i]
    echo "Error: threshold $i at the high edge of its bracket"
  end
end
let step_pos = th[0] - th[1]
let step_neg = th[2] - th[0]
let trim_step_mv = (step_pos + step_neg)/2
let trim_range_pos_mv = th[0] - th[3]
let trim_range_neg_mv = th[4] - th[0]
let trim_avg_step_mv = (trim_range_pos_mv + trim_range_neg_mv)/62
let step_pos_ref = th[5] - th[6]
let step_neg_ref = th[7] - th[5]
let trim_step_ref_mv = (step_pos_ref + step_neg_ref)/2
let trim_range_pos_ref_mv = th[5] - th[8]
let trim_range_neg_ref_mv = th[9] - th[5]
let ref_gain = (th[5] - th[0])/187
let offset_zero_mv = th[0]
echo "offset_zero_mv = $&offset_zero_mv"
echo "trim_step_pos_mv = $&step_pos"
echo "trim_step_neg_mv = $&step_neg"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
echo "trim_avg_step_mv = $&trim_avg_step_mv"
echo "trim_step_pos_ref_mv = $&step_pos_ref"
echo "trim_step_neg_ref_mv = $&step_neg_ref"
echo "trim_step_ref_mv = $&trim_step_ref_mv"
echo "trim_range_pos_ref_mv = $&trim_range_pos_ref_mv"
echo "trim_range_neg_ref_mv = $&trim_range_neg_ref_mv"
echo "ref_gain = $&ref_gain"
.endc
.end
