afe_pulse -- AFE single-UI pulse response through the channel: main cursor and 80 UI of tail
* 1 UI pulse of 100 mV on a matched load through channel/channel.sp into the AFE (248 fF a
* side); a second chain with a constant 100 mV gives the sum of the cursors.  L3 at the
* slicer is the source's 400 mV L3 times the main cursor: l3_est_mv = 4 x pulse_peak_mv.
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp
.include channel/channel.sp
.include cells/tbias.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
* 1 UI pulse starting at 1 ns
Vsp sp 0 pwl(0 0.95 1n 0.95 1.08n 1.05 1.8n 1.05 1.88n 0.95)
Vsn sn 0 pwl(0 0.95 1n 0.95 1.08n 0.85 1.8n 0.85 1.88n 0.95)
Rsp sp ap 50
Rsn sn an 50
Xch ap an padp padn channel
Xafe padp padn outp outn iref vcmo en vdd 0 afe
Csp outp 0 248f
Csn outn 0 248f
* the same chain with a constant 100 mV input: the sum of all cursors
Vsp2 sp2 0 1.05
Vsn2 sn2 0 0.85
Rsp2 sp2 ap2 50
Rsn2 sn2 an2 50
Xch2 ap2 an2 padp2 padn2 channel
Xafe2 padp2 padn2 outp2 outn2 iref vcmo en vdd 0 afe
Csp2 outp2 0 248f
Csn2 outn2 0 248f

.control
set noaskquit
tran 2p 70n 0 2p
linearize v(outp) v(outn) v(outp2) v(outn2)
let vdc = v(outp2) - v(outn2)
let v0 = v(outp) - v(outn)
let pulse_sum_mv = 1000*(vdc[0] - v0[0])
let y = v0 - v0[0]
let ymax = vecmax(y)
let ispk = y ge (ymax - 1e-12)
let tpk = vecmax(ispk*time)
let ipk = floor(tpk/2p + 0.5)
let pulse_tpk_ns = tpk/1n - 1
let pulse_peak_mv = 1000*ymax
let pulse_main = ymax/(pulse_sum_mv/1000)
let ipre = ipk - 400
let ip1 = ipk + 400
let ip2 = ipk + 800
let ip3 = ipk + 1200
let pulse_pre1 = y[ipre]/(pulse_sum_mv/1000)
let pulse_post1 = y[ip1]/(pulse_sum_mv/1000)
let pulse_post2 = y[ip2]/(pulse_sum_mv/1000)
let pulse_post3 = y[ip3]/(pulse_sum_mv/1000)
* peak distortion: sum of |cursor| over -2..+80 UI around the peak, main excluded (the
* channel's skin tail and the shelf reach past 30 UI)
let pulse_isi = 0
let k = -2
while k le 80
  if k ne 0
    let ik = ipk + 400*k
    let pulse_isi = pulse_isi + abs(y[ik])/(pulse_sum_mv/1000)
  end
  let k = k + 1
end
print pulse_isi
* the pulse response (output minus its rest value) for the link model
wrdata afe_pulse.txt y
print pulse_sum_mv
print pulse_peak_mv
let l3_est_mv = 4*pulse_peak_mv
print l3_est_mv
print pulse_tpk_ns
print pulse_main
print pulse_pre1
print pulse_post1
print pulse_post2
print pulse_post3
.endc
.end
