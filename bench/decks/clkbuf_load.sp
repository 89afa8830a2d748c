clkbuf delay, edge, skew and power with its real load, driven through the bench phase's source impedance
* Each buffer is driven by its own bench phase (0/vdd, 50 ps 0-100% edges,
* 312.5 MHz) through 100 ohm in series, as the lane decks drive them (DR-21).
* b0 drives four slicer clk pins (phase 0: lo, mid, hi, roaming) + 20 fF of
* wire (100 um of Metal3, as in lane/slicers.sp); b1 drives three slicer clk
* pins + the same wire + the dummy clock load of lane/slicers.sp (phases 1..3).
* The slicers see alternating +-20 mV inputs so their internal nodes switch as
* in operation.  Figures: delay from the source's 50% to the output's 50% (ps,
* rising and falling), delay from the buffer's own input, 20-80% edges at the
* buffer input and at the slicer pins (ps), skew between the two buffers'
* outputs (ps), and each buffer's supply power (uW) including its load.
.include cells/clkbuf.sp
.include cells/slicer.sp
.param vcm=0.95
vdd vdd 0 {vdd}
vb0 vb0 0 {vdd}
vb1 vb1 0 {vdd}
vph0 ph0 0 pulse(0 {vdd} 1.6n 50p 50p 1.55n 3.2n)
vph1 ph1 0 pulse(0 {vdd} 1.6n 50p 50p 1.55n 3.2n)
* source impedance of the bench phase
rs0 ph0 in0 100
rs1 ph1 in1 100
vd vd 0 pulse(0.02 -0.02 3.2n 30p 30p 3.17n 6.4n)
ep inp 0 vol='vcm + v(vd)/2'
en inn 0 vol='vcm - v(vd)/2'
vr refr 0 {vcm}
xb0 in0 c0 vb0 0 clkbuf
xb1 in1 c1 vb1 0 clkbuf
* wire: 100 um of Metal3 at ~0.2 fF/um on each phase's clock net
cw0 c0 0 20f
cw1 c1 0 20f
xs00 inp inn refr refr c0 o00 n00 0 0 0 0 0 0 vdd 0 slicer
xs01 inp inn refr refr c0 o01 n01 0 0 0 0 0 0 vdd 0 slicer
xs02 inp inn refr refr c0 o02 n02 0 0 0 0 0 0 vdd 0 slicer
xs03 inp inn refr refr c0 o03 n03 0 0 0 0 0 0 vdd 0 slicer
xs10 inp inn refr refr c1 o10 n10 0 0 0 0 0 0 vdd 0 slicer
xs11 inp inn refr refr c1 o11 n11 0 0 0 0 0 0 vdd 0 slicer
xs12 inp inn refr refr c1 o12 n12 0 0 0 0 0 0 vdd 0 slicer
xdum c1 vdd 0 slicers_clkdummy
.include lane/slicers.sp
.control
tran 5p 11.2n
let v0 = v(vdd)[0]
let vh = 0.5*v0
let v2 = 0.2*v0
let v8 = 0.8*v0
meas tran dr0 trig v(ph0) val=$&vh rise=2 targ v(c0) val=$&vh rise=2
meas tran df0 trig v(ph0) val=$&vh fall=2 targ v(c0) val=$&vh fall=2
meas tran dr1 trig v(ph1) val=$&vh rise=2 targ v(c1) val=$&vh rise=2
meas tran df1 trig v(ph1) val=$&vh fall=2 targ v(c1) val=$&vh fall=2
meas tran dir0 trig v(in0) val=$&vh rise=2 targ v(c0) val=$&vh rise=2
meas tran dif0 trig v(in0) val=$&vh fall=2 targ v(c0) val=$&vh fall=2
meas tran eir0 trig v(in0) val=$&v2 rise=2 targ v(in0) val=$&v8 rise=2
meas tran eif0 trig v(in0) val=$&v8 fall=2 targ v(in0) val=$&v2 fall=2
meas tran er0 trig v(c0) val=$&v2 rise=2 targ v(c0) val=$&v8 rise=2
meas tran ef0 trig v(c0) val=$&v8 fall=2 targ v(c0) val=$&v2 fall=2
meas tran er1 trig v(c1) val=$&v2 rise=2 targ v(c1) val=$&v8 rise=2
meas tran ef1 trig v(c1) val=$&v8 fall=2 targ v(c1) val=$&v2 fall=2
meas tran ib0 avg i(vb0) from=3.2n to=9.6n
meas tran ib1 avg i(vb1) from=3.2n to=9.6n
let d0 = 1e12*max(dr0, df0)
let d1 = 1e12*max(dr1, df1)
let e0 = 1e12*max(er0, ef0)
let e1 = 1e12*max(er1, ef1)
let sk = 1e12*abs(dr0 - dr1)
let skf = 1e12*abs(df0 - df1)
let p0 = -1e6*ib0*v0
let p1 = -1e6*ib1*v0
let di0 = 1e12*max(dir0, dif0)
let ei0 = 1e12*max(eir0, eif0)
let dr0p = 1e12*dr0
let df0p = 1e12*df0
let er0p = 1e12*er0
let ef0p = 1e12*ef0
echo "delay_rise_ps = $&dr0p"
echo "delay_fall_ps = $&df0p"
echo "delay_ps = $&d0"
echo "delay_3load_ps = $&d1"
echo "delay_from_input_ps = $&di0"
echo "edge_input_ps = $&ei0"
echo "edge_rise_ps = $&er0p"
echo "edge_fall_ps = $&ef0p"
echo "edge_ps = $&e0"
echo "edge_3load_ps = $&e1"
echo "skew_rise_ps = $&sk"
echo "skew_fall_ps = $&skf"
echo "p_4load_uw = $&p0"
echo "p_3load_uw = $&p1"
.endc
.end
