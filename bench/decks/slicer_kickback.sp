slicer kickback at the inputs through 120 ohm per side, and input / reference pin capacitance
* Kickback: one slicer, inputs driven from ideal sources vcm +- vd/2 through
* 120 ohm per side (the AFE's output resistance); reference pins ideal at
* 0.95 V.  vd alternates +-5 mV every cycle (decisions toggle) from 0 to
* 6.4 ns, then +-50 mV.  Figures (mV): the largest excursion over the evaluations
* of the differential input error (v(inp)-v(inn)) - vd, and of the input
* common mode from 0.95 V; _bus: a second slicer whose inputs also carry the
* lane's bus capacitance (one slicer kicking; in the lane 3..4 kick at once).
* Capacitance (fF): small-signal at 1 GHz from each pin to ac ground, with the
* clock held low (reset) and high (evaluated, nodes discharged); the other
* pins at their DC values.
.include cells/slicer.sp
.param vcm=0.95
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1.6n 60p 60p 1.54n 3.2n)
vd vd 0 pwl(0 0.005 0.05n 0.005 0.08n -0.005 3.25n -0.005 3.28n 0.005 6.45n 0.005 6.48n -0.05 9.65n -0.05 9.68n 0.05)
esp sp 0 vol='vcm + v(vd)/2'
esn sn 0 vol='vcm - v(vd)/2'
rsp sp inp 120
rsn sn inn 120
vrp refp 0 {vcm}
vrn refn 0 {vcm}
xk inp inn refp refn clk op on 0 0 0 0 0 0 vdd 0 slicer
clk op 0 4f
* the same slicer on a bus loaded like the lane's input bus (13 slicer inputs
* 19..22 fF each, the kickback return's capacitors included, + 75 fF of
* wire, see lane/slicers.sp) -> 340 fF a side
rbp sp inpb 120
rbn sn innb 120
cbp inpb 0 340f
cbn innb 0 340f
xkb inpb innb refp refn clk opb onb 0 0 0 0 0 0 vdd 0 slicer
clkb opb 0 4f
* capacitance probes: clock low (cl) and high (ch)
vcl clkl 0 0
vch clkh 0 {vdd}
vil inpl 0 dc {vcm} ac 0
vnl innl 0 {vcm}
vrl refpl 0 dc {vcm} ac 0
vql refnl 0 {vcm}
xcl inpl innl refpl refnl clkl opl onl 0 0 0 0 0 0 vdd 0 slicer
vih inph 0 dc {vcm} ac 0
vnh innh 0 {vcm}
vrh refph 0 dc {vcm} ac 0
vqh refnh 0 {vcm}
xch inph innh refph refnh clkh oph onh 0 0 0 0 0 0 vdd 0 slicer
.control
tran 5p 12.8n
* measured only from 0.1 ns before each rising clock edge to 1.2 ns after it
* (the inputs step in the reset half, outside these windows)
let kd = v(inp) - v(inn) - v(vd)
let kc = (v(inp) + v(inn))/2 - 0.95
let kdb = v(inpb) - v(innb) - v(vd)
let kcb = (v(inpb) + v(innb))/2 - 0.95
set k5 = 0
set k50 = 0
set kcm = 0
set kb5 = 0
set kb50 = 0
set kcmb = 0
foreach e 1.5n 4.7n 7.9n 11.1n
  let e0 = $e
  let e1 = e0 + 1.3n
  set e1 = "$&e1"
  meas tran a1 max kd from=$e to=$e1
  meas tran a2 min kd from=$e to=$e1
  meas tran a3 max kc from=$e to=$e1
  meas tran a4 min kc from=$e to=$e1
  meas tran b1 max kdb from=$e to=$e1
  meas tran b2 min kdb from=$e to=$e1
  meas tran b3 max kcb from=$e to=$e1
  meas tran b4 min kcb from=$e to=$e1
  let kdd = 1000*max(abs(a1), abs(a2))
  let kcc = 1000*max(abs(a3), abs(a4))
  let kbd = 1000*max(abs(b1), abs(b2))
  let kbc = 1000*max(abs(b3), abs(b4))
  if e0 < 7n
    let x = max(kdd, $k5)
    set k5 = "$&x"
    let x = max(kbd, $kb5)
    set kb5 = "$&x"
  else
    let x = max(kdd, $k50)
    set k50 = "$&x"
    let x = max(kbd, $kb50)
    set kb50 = "$&x"
  end
  let x = max(kcc, $kcm)
  set kcm = "$&x"
  let x = max(kbc, $kcmb)
  set kcmb = "$&x"
end
echo "kick_diff_5mv_mv = $k5"
echo "kick_diff_50mv_mv = $k50"
echo "kick_cm_mv = $kcm"
echo "kick_diff_5mv_bus_mv = $kb5"
echo "kick_diff_50mv_bus_mv = $kb50"
echo "kick_cm_bus_mv = $kcmb"
alter vil ac = 1
alter vih ac = 1
ac lin 1 1e9 1e9
let cin_l = 1e15*abs(imag(i(vil)))/(2*pi*1e9)
let cin_h = 1e15*abs(imag(i(vih)))/(2*pi*1e9)
echo "c_in_reset_ff = $&cin_l"
echo "c_in_eval_ff = $&cin_h"
alter vil ac = 0
alter vih ac = 0
alter vrl ac = 1
alter vrh ac = 1
ac lin 1 1e9 1e9
let cref_l = 1e15*abs(imag(i(vrl)))/(2*pi*1e9)
let cref_h = 1e15*abs(imag(i(vrh)))/(2*pi*1e9)
echo "c_ref_reset_ff = $&cref_l"
echo "c_ref_eval_ff = $&cref_h"
.endc
.end
