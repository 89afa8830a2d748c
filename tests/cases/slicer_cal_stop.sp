* slicer_cal's measure run of ss_hot sample 138 (signoff sim --samples 300, commit 7da6b96), which
* ngspice stopped on 'Timestep too small' at 86.9 ns in a metastable decision; the
* slicer's subcircuits as they were then; {header}: the sample's header (mismatch, seed 138)
.include {header}
.options reltol=5e-4 trtol=1
.nodeset v(outp)=1.14 v(outn)=0
vdd vdd 0 1.14
vclk clk 0 pulse(0 1.14 1e-10 50p 50p 1.55e-09 3.2e-09)
vd vd 0 0
vr vr 0 0
ep inp 0 vol='0.849991 + v(vd)/2'
en inn 0 vol='0.849991 - v(vd)/2'
erp refp 0 vol='0.849991 + v(vr)/2'
ern refn 0 vol='0.849991 - v(vr)/2'
xs inp inn refp refn clk outp outn t5 t4 t3 t2 t1 t0 vdd 0 slicer
cl outp 0 4f
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
.control
let lo = vector(2)
let hi = vector(2)
let got = vector(4)
let at = vector(2)*0
let sig_m1 = 1e6*@n.xs.xm1.nsg13_lv_nmos[delvto]
echo "sig_m1 = $&sig_m1"
let sig_m2 = 1e6*@n.xs.xm2.nsg13_lv_nmos[delvto]
echo "sig_m2 = $&sig_m2"
let sig_m5 = 1e6*@n.xs.xm5.nsg13_lv_nmos[delvto]
echo "sig_m5 = $&sig_m5"
let sig_m7 = 1e6*@n.xs.xm7.nsg13_lv_pmos[delvto]
echo "sig_m7 = $&sig_m7"
option temp=105.0
stop when time = 1.7e-09
stop when time = 4.9e-09
stop when time = 8.1e-09
stop when time = 1.13e-08
stop when time = 1.45e-08
stop when time = 1.77e-08
stop when time = 2.09e-08
stop when time = 2.41e-08
stop when time = 2.73e-08
stop when time = 3.05e-08
stop when time = 3.37e-08
stop when time = 3.69e-08
stop when time = 4.01e-08
stop when time = 4.33e-08
stop when time = 4.65e-08
stop when time = 4.97e-08
stop when time = 5.29e-08
stop when time = 5.61e-08
stop when time = 5.93e-08
stop when time = 6.25e-08
stop when time = 6.57e-08
stop when time = 6.89e-08
stop when time = 7.21e-08
stop when time = 7.53e-08
stop when time = 7.85e-08
stop when time = 8.17e-08
stop when time = 8.49e-08
tran 25p 8.81e-08 0 4e-10
alter vr dc = 0.0
let lo[0] = 0.0011718749999999993
let hi[0] = 0.051171875000000006
repeat 7
  let m = (lo[0] + hi[0])/2
  alter vd dc = $&m
  resume
  let n = length(time) - 1
  let at[0] = at[0] + 1e9*time[n]
  if v(outp)[n] > 0.57
    let hi[0] = m
  else
    let lo[0] = m
  end
end
let got[3] = 1000*((lo[0] + hi[0])/2 - 0.0)
let th = got[3]
echo "offset_case3_mv = $&th"
alter vt0 dc = 0
alter vt1 dc = 1.14
alter vt2 dc = 0
alter vt3 dc = 1.14
alter vt4 dc = 0
alter vt5 dc = 0
resume
resume
resume
alter vr dc = 0.0
let lo[0] = -0.00625
let hi[0] = 0.00625
repeat 5
  let m = (lo[0] + hi[0])/2
  alter vd dc = $&m
  resume
  let n = length(time) - 1
  let at[0] = at[0] + 1e9*time[n]
  if v(outp)[n] > 0.57
    let hi[0] = m
  else
    let lo[0] = m
  end
end
let got[0] = 1000*((lo[0] + hi[0])/2 - 0.0)
let th = got[0]
echo "offset_case0_mv = $&th"
alter vr dc = 0.187
let lo[0] = 0.1745
let hi[0] = 0.1995
repeat 6
  let m = (lo[0] + hi[0])/2
  alter vd dc = $&m
  resume
  let n = length(time) - 1
  let at[0] = at[0] + 1e9*time[n]
  if v(outp)[n] > 0.57
    let hi[0] = m
  else
    let lo[0] = m
  end
end
let got[1] = 1000*((lo[0] + hi[0])/2 - 0.187)
let th = got[1]
echo "offset_case1_mv = $&th"
alter vr dc = -0.187
let lo[0] = -0.1995
let hi[0] = -0.1745
repeat 6
  let m = (lo[0] + hi[0])/2
  alter vd dc = $&m
  resume
  let n = length(time) - 1
  let at[0] = at[0] + 1e9*time[n]
  if v(outp)[n] > 0.57
    let hi[0] = m
  else
    let lo[0] = m
  end
end
let got[2] = 1000*((lo[0] + hi[0])/2 - -0.187)
let th = got[2]
echo "offset_case2_mv = $&th"
let sum = at[0]
echo "read_times_ns = $&sum"
.endc
.subckt slicer_inv a y vdd vss wp=0.3u wn=0.3u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends slicer_inv

.subckt slicer_line y bit sgn f vdd vss
XMpb y bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMps y sgn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMnb y bit f vss sg13_lv_nmos w=0.3u l=0.13u
.ends slicer_line

.subckt slicer inp inn refp refn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
XMts ts clk vss vss sg13_lv_nmos w=5u l=0.26u ng=2
XMtr tr clk vss vss sg13_lv_nmos w=5u l=0.26u ng=2
XM1 da inp ts vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 db inn ts vss sg13_lv_nmos w=8u l=0.13u ng=4
XM3 db refp tr vss sg13_lv_nmos w=8u l=0.13u ng=4
XM4 da refn tr vss sg13_lv_nmos w=8u l=0.13u ng=4
XM5 xa xb da vss sg13_lv_nmos w=3u l=0.2u
XM6 xb xa db vss sg13_lv_nmos w=3u l=0.2u
XM7 xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM8 xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u
XMr1 da clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr2 db clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr3 xa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr4 xb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB1a xa ya vdd vss slicer_inv wp=0.5u wn=0.5u
XB2a ya za vdd vss slicer_inv wp=1.5u wn=0.8u
XB1b xb yb vdd vss slicer_inv wp=0.5u wn=0.5u
XB2b yb zb vdd vss slicer_inv wp=1.5u wn=0.8u
XMs1 outp za vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs2 outp outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs3 outp outn s1 vss sg13_lv_nmos w=1u l=0.13u
XMs4 s1 za vss vss sg13_lv_nmos w=1u l=0.13u
XMs5 outn zb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs6 outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs7 outn outp s2 vss sg13_lv_nmos w=1u l=0.13u
XMs8 s2 zb vss vss sg13_lv_nmos w=1u l=0.13u
XIs trim5 t5b vdd vss slicer_inv wp=0.3u wn=0.3u
XFa fa trim5 vss vss sg13_lv_nmos w=1u l=0.13u
XFb fb t5b vss vss sg13_lv_nmos w=1u l=0.13u
XLa4 ca4 trim4 trim5 fa vdd vss slicer_line
XLa3 ca3 trim3 trim5 fa vdd vss slicer_line
XLa2 ca2 trim2 trim5 fa vdd vss slicer_line
XLa1 ca1 trim1 trim5 fa vdd vss slicer_line
XLa0 ca0 trim0 trim5 fa vdd vss slicer_line
XLb4 cb4 trim4 t5b fb vdd vss slicer_line
XLb3 cb3 trim3 t5b fb vdd vss slicer_line
XLb2 cb2 trim2 t5b fb vdd vss slicer_line
XLb1 cb1 trim1 t5b fb vdd vss slicer_line
XLb0 cb0 trim0 t5b fb vdd vss slicer_line
XCa4 ca4 da ca4 vss sg13_lv_nmos w=0.185u l=0.2u m=16
XCa3 ca3 da ca3 vss sg13_lv_nmos w=0.185u l=0.2u m=8
XCa2 ca2 da ca2 vss sg13_lv_nmos w=0.185u l=0.2u m=4
XCa1 ca1 da ca1 vss sg13_lv_nmos w=0.185u l=0.2u m=2
XCa0 ca0 da ca0 vss sg13_lv_nmos w=0.185u l=0.2u m=1
XCb4 cb4 db cb4 vss sg13_lv_nmos w=0.185u l=0.2u m=16
XCb3 cb3 db cb3 vss sg13_lv_nmos w=0.185u l=0.2u m=8
XCb2 cb2 db cb2 vss sg13_lv_nmos w=0.185u l=0.2u m=4
XCb1 cb1 db cb1 vss sg13_lv_nmos w=0.185u l=0.2u m=2
XCb0 cb0 db cb0 vss sg13_lv_nmos w=0.185u l=0.2u m=1
XDa4 ca4 vss cap_cmim w=10.15u l=10.15u
XDa3 ca3 vss cap_cmim w=7.15u l=7.15u
XDa2 ca2 vss cap_cmim w=5.05u l=5.05u
XDa1 ca1 vss cap_cmim w=3.55u l=3.55u
XDa0 ca0 vss cap_cmim w=2.5u l=2.5u
XDb4 cb4 vss cap_cmim w=10.15u l=10.15u
XDb3 cb3 vss cap_cmim w=7.15u l=7.15u
XDb2 cb2 vss cap_cmim w=5.05u l=5.05u
XDb1 cb1 vss cap_cmim w=3.55u l=3.55u
XDb0 cb0 vss cap_cmim w=2.5u l=2.5u
Cwda da vss 4f
Cwdb db vss 4f
Cwxa xa vss 2f
Cwxb xb vss 2f
.ends slicer
.end
