slicer bank connectivity: 13 slicers, 4 clock buffers (lane/slicers.sp), three input levels
* Bench phases ph0..ph3 at 312.5 MHz, ph<p> delayed by p x 800 ps (one UI),
* 30 ps edges.  References: T_hi = 150 mV (hip - hin), T_lo = 150 mV
* (lop - lon, wired reversed at the slicers: threshold -150 mV), T_mid =
* 40 mV, roaming 120 mV.  The differential input is 0 mV for the first
* round of the four phases, -200 mV for the second, +200 mV for the third
* (steps between rounds).  Each sr<i> is read 1.4 ns after its phase's edge
* and compared with the expected decision (lo: v > -150, mid: v > 40,
* hi: v > 150, roaming: v > 120).  Trims zero except slicer 5 (mid, phase 1)
* at +31 (threshold ~40 - 66 mV: decides 1 at v = 0) and slicer 9 (hi,
* phase 1) at -31 (threshold ~150 + 66 mV: decides 0 at v = +200), which
* checks the trim ports' order.
* Figures: bank_checked (decisions read) and bank_errors (wrong ones).
.include cells/slicer.sp
.include cells/clkbuf.sp
.include lane/slicers.sp
* trim bias: flat iref as tbias makes it (V_R on R_R, rppd), 40 uA into a
* copy of dacbias's diode, the DACs' bias line
vir nir 0 0.478
xrir nir nim 0 rppd w=1u l=183.8u b=0
vim nim 0 0
fir 0 bias vim 4
xmbias bias bias 0 0 sg13_lv_nmos w=1u l=16u m=40
.param vcm=0.95
vdd vdd 0 {vdd}
* the bank gets its supply on node vddl: ngspice 45 renames an actual node
* that shares its name with a .param (vdd) to "{vdd}" on an instance line of
* about 100 nodes or more, leaving the bank unpowered
vddl vddl 0 {vdd}
vp0 ph0 0 pulse(0 {vdd} 1.6n 30p 30p 1.57n 3.2n)
vp1 ph1 0 pulse(0 {vdd} 2.4n 30p 30p 1.57n 3.2n)
vp2 ph2 0 pulse(0 {vdd} 3.2n 30p 30p 1.57n 3.2n)
vp3 ph3 0 pulse(0 {vdd} 4.0n 30p 30p 1.57n 3.2n)
vd vd 0 pwl(0 0 4.6n 0 4.63n -0.2 7.8n -0.2 7.83n 0.2)
ep inp 0 vol='vcm + v(vd)/2'
en inn 0 vol='vcm - v(vd)/2'
vhp hip 0 {vcm + 0.075}
vhn hin 0 {vcm - 0.075}
vlp lop 0 {vcm + 0.075}
vln lon 0 {vcm - 0.075}
vmp midp 0 {vcm + 0.020}
vmn midn 0 {vcm - 0.020}
vrp roamp 0 {vcm + 0.060}
vrn roamn 0 {vcm - 0.060}
xb inp inn ph0 ph1 ph2 ph3 hip hin midp midn lop lon roamp roamn
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 vddl vddl vddl vddl vddl
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ vddl vddl vddl vddl vddl vddl
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ sr0 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8 sr9 sr10 sr11 sr12 bias vddl 0 slicers
.control
tran 10p 12.3n
let vh = 0.5*v(vdd)[0]
set nerr = 0
set nchk = 0
* expected per round (v = 0, -0.2, +0.2): lo mid hi roam
foreach r 0 1 2
  foreach p 0 1 2 3
    let ts = 1.6n + $r*3.2n + $p*0.8n + 1.4n
    set ts = "$&ts"
    meas tran olo find v(sr$p) at=$ts
    let i = 4 + $p
    meas tran omid find v(sr$&i) at=$ts
    let i = 8 + $p
    meas tran ohi find v(sr$&i) at=$ts
    let vin = 0
    if $r = 1
      let vin = -0.2
    end
    if $r = 2
      let vin = 0.2
    end
    let tmid = 0.04
    let thi = 0.15
    if $p = 1
      let tmid = -0.026
      let thi = 0.216
    end
    let e = abs((olo gt vh) - (vin gt -0.15)) + abs((omid gt vh) - (vin gt tmid)) + abs((ohi gt vh) - (vin gt thi))
    let n = $nerr + e
    set nerr = "$&n"
    let n = $nchk + 3
    set nchk = "$&n"
    if $p = 0
      meas tran oro find v(sr12) at=$ts
      let e = abs((oro gt vh) - (vin gt 0.12))
      let n = $nerr + e
      set nerr = "$&n"
      let n = $nchk + 1
      set nchk = "$&n"
    end
  end
end
echo "bank_checked = $nchk"
echo "bank_errors = $nerr"
.endc
.end
