slicer decision time vs overdrive (5 mV, 50 mV) at zero reference and at 187 mV reference
* Four slicers on one clock (312.5 MHz, 0-100% edges 60 ps = 36 ps 20-80%,
* inside the clock buffer's 40 ps).  Each input steps between ref + vod and
* ref - vod at the clock's falling edges, so the decisions alternate:
* edge 2 (4.8 ns) negative, edge 3 (8.0 ns) positive.  The first edge is not
* timed (the SR latch starts from an arbitrary operating point).
* Decision = clk rising through vdd/2 to outp crossing vdd/2 (the SR latch
* output; outp loaded with 4 fF, the wire and retimer input of
* lane/slicers.sp).  Printed in ps: td_<vod>[_ref]_fall / _rise and the worse.
* Common mode 0.95 V at the inputs and the reference.
.include cells/slicer.sp
* trim bias: flat iref as tbias makes it (V_R on R_R, rppd), 40 uA into a
* copy of dacbias's diode, the DACs' bias line
vir nir 0 0.478
xrir nir nim 0 rppd w=1u l=183.8u b=0
vim nim 0 0
fir 0 bias vim 4
xmbias bias bias 0 0 sg13_lv_nmos w=1u l=16u m=40
.param vcm=0.95 rcm=0.95 vref=0.187
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1.6n 60p 60p 1.54n 3.2n)
vrp0 refp0 0 {rcm}
vrn0 refn0 0 {rcm}
vrp1 refp1 0 {rcm + vref/2}
vrn1 refn1 0 {rcm - vref/2}
* differential inputs: + vod from 0 to 3.2 ns, - vod to 6.4 ns, + vod after
vd0 vd0 0 pwl(0 0.005 3.2n 0.005 3.23n -0.005 6.4n -0.005 6.43n 0.005)
vd1 vd1 0 pwl(0 0.050 3.2n 0.050 3.23n -0.050 6.4n -0.050 6.43n 0.050)
ep0 inp0 0 vol='vcm + v(vd0)/2'
en0 inn0 0 vol='vcm - v(vd0)/2'
ep1 inp1 0 vol='vcm + v(vd1)/2'
en1 inn1 0 vol='vcm - v(vd1)/2'
ep2 inp2 0 vol='vcm + (vref + v(vd0))/2'
en2 inn2 0 vol='vcm - (vref + v(vd0))/2'
ep3 inp3 0 vol='vcm + (vref + v(vd1))/2'
en3 inn3 0 vol='vcm - (vref + v(vd1))/2'
xs0 inp0 inn0 refp0 refn0 clk op0 on0 0 0 0 0 0 0 bias vdd 0 slicer
xs1 inp1 inn1 refp0 refn0 clk op1 on1 0 0 0 0 0 0 bias vdd 0 slicer
xs2 inp2 inn2 refp1 refn1 clk op2 on2 0 0 0 0 0 0 bias vdd 0 slicer
xs3 inp3 inn3 refp1 refn1 clk op3 on3 0 0 0 0 0 0 bias vdd 0 slicer
cl0 op0 0 4f
cl1 op1 0 4f
cl2 op2 0 4f
cl3 op3 0 4f
.control
tran 5p 9.6n
let vh = 0.5*v(vdd)[0]
foreach i 0 1 2 3
  meas tran tf$i trig v(clk) val=$&vh rise=1 td=4.5n targ v(op$i) val=$&vh fall=1 td=4.5n
  meas tran tr$i trig v(clk) val=$&vh rise=1 td=7.7n targ v(op$i) val=$&vh rise=1 td=7.7n
end
let f0 = tf0*1e12
let r0 = tr0*1e12
let f1 = tf1*1e12
let r1 = tr1*1e12
let f2 = tf2*1e12
let r2 = tr2*1e12
let f3 = tf3*1e12
let r3 = tr3*1e12
let w0 = max(vecmax(f0), vecmax(r0))
let w1 = max(vecmax(f1), vecmax(r1))
let w2 = max(vecmax(f2), vecmax(r2))
let w3 = max(vecmax(f3), vecmax(r3))
echo "td_5mv_fall_ps = $&f0"
echo "td_5mv_rise_ps = $&r0"
echo "td_5mv_ps = $&w0"
echo "td_50mv_fall_ps = $&f1"
echo "td_50mv_rise_ps = $&r1"
echo "td_50mv_ps = $&w1"
echo "td_5mv_ref_fall_ps = $&f2"
echo "td_5mv_ref_rise_ps = $&r2"
echo "td_5mv_ref_ps = $&w2"
echo "td_50mv_ref_fall_ps = $&f3"
echo "td_50mv_ref_rise_ps = $&r3"
echo "td_50mv_ref_ps = $&w3"
.endc
.end
