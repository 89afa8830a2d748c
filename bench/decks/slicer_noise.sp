slicer input-referred noise and Pelgrom offset estimate from impulse sensitivity functions (linear time-varying analysis)
* Method.  The decision is the sign of the latch differential X = v(xa) - v(xb)
* once it has grown well clear of its start (20 mV at tend, still linear).
* A small charge q (20 aC) injected into node n at time tau changes X(tend) by
* h_n(tau)*q (the impulse sensitivity); a DC input vin changes it by g*vin.
* Device channel noise is white with two-sided density 2kT*kappa*(gm + gds),
* kappa = 0.9 (the kit's PSP model gives 0.77..0.95 for S_id/(4kT(gm+gds))
* over saturation and triode on these devices); gm, gds follow the transient.
* Input-referred variance:
*   2 sum_k h_da^2 S(M1+M4) dtau          input and reference pairs, both sides
* + 2 sum_k (h_xa - h_da)^2 S(M5) dtau    latch NMOS (between xa and da)
* + 2 sum_k h_xa^2 S(M7) dtau             latch PMOS (between vdd and xa)
* + 2 kT (C_da h_da(t0)^2 + C_xa h_xa(t0)^2)   reset kT/C frozen at the clock edge
* all divided by g^2.  h is sampled at 14 times from 20 ps before the clock
* edge (50%) to tend.  Node capacitances from an AC run in the reset state.
* Not included: tail devices (common mode), reset PMOS channel noise after
* the edge, the buffers and SR latch (after regeneration).
* Offset: a threshold error dv on one device moves X(tend) by
* dv * sum_k gm(tau_k) h(tau_k) dtau, the same weights; with the kit's
* Pelgrom coefficients this gives the untrimmed offset sigma (beta mismatch
* and the devices after the latch left out).
.include cells/slicer.sp
.param vcm=0.95
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.2n 60p 60p 1.54n 3.2n)
vdi vdi 0 0
ep inp 0 vol='vcm + v(vdi)/2'
en inn 0 vol='vcm - v(vdi)/2'
vrp refp 0 {vcm}
vrn refn 0 {vcm}
xs inp inn refp refn clk outp outn 0 0 0 0 0 0 vdd 0 slicer
cl outp 0 4f
* charge injectors (idle until altered) and AC probes for the node capacitances
ia xs.da 0 pulse(0 0 5n 1p 1p 0 10n)
ix xs.xa 0 pulse(0 0 5n 1p 1p 0 10n)
ica xs.da 0 dc 0 ac 0
icx xs.xa 0 dc 0 ac 0
btk tk 0 v=temper
.control
set kappa = 0.9
save v(xs.da) v(xs.xa) v(xs.xb) v(clk) v(vdd) v(tk) @n.xs.xm1.nsg13_lv_nmos[gm] @n.xs.xm1.nsg13_lv_nmos[gds] @n.xs.xm4.nsg13_lv_nmos[gm] @n.xs.xm4.nsg13_lv_nmos[gds] @n.xs.xm5.nsg13_lv_nmos[gm] @n.xs.xm5.nsg13_lv_nmos[gds] @n.xs.xm7.nsg13_lv_pmos[gm] @n.xs.xm7.nsg13_lv_pmos[gds]
* node capacitances in the reset state (clk low at t = 0)
op
let kt = 1.380649e-23*(273.15 + v(tk))
set kt = "$&kt"
alter ica ac = 1
ac lin 1 1e10 1e10
let cda = abs(imag(1/v(xs.da)))/(2*pi*1e10)
set cda = "$&cda"
alter ica ac = 0
alter icx ac = 1
ac lin 1 1e10 1e10
let cxa = abs(imag(1/v(xs.xa)))/(2*pi*1e10)
set cxa = "$&cxa"
alter icx ac = 0
* signal run: 1 mV, find tend where X has moved by 20 mV
alter vdi dc = 1m
tran 2p 0.8n
let vh = 0.5*v(vdd)[0]
meas tran t0 when v(clk)=$&vh rise=1
let xd = v(xs.xa)-v(xs.xb)
meas tran tend when xd=-0.02 fall=1
meas tran xsig find xd at=$&tend
set t0 = "$&t0"
set tend = "$&tend"
* later runs read X at tend and gm at tau <= tend: stop 20 ps after it
let tstop = tend + 20p
set tstop = "$&tstop"
set xsig = "$&xsig"
* base run
alter vdi dc = 0
tran 2p $tstop
let xd = v(xs.xa)-v(xs.xb)
meas tran xbase find xd at=$tend
let g = (($xsig) - xbase)/1m
set g = "$&g"
set xbase = "$&xbase"
let dtau = (($tend) - ($t0) + 20p)/13
set dtau = "$&dtau"
set vin = 0
set vn = 0
set vp = 0
set ha0 = 0
set hx0 = 0
set o1 = 0
set o5 = 0
set o7 = 0

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let tau = ($t0) - 20p + $k*($dtau)
  let tau1 = tau - 1p
  set tau = "$&tau"
  set tau1 = "$&tau1"
  alter @ia[pulse] = [ 0 20u $tau1 1p 1p 1f 10n ]
  tran 2p $tstop
  let xd = v(xs.xa)-v(xs.xb)
  meas tran xa_k find xd at=$tend
  meas tran g1 find @n.xs.xm1.nsg13_lv_nmos[gm] at=$tau
  meas tran d1 find @n.xs.xm1.nsg13_lv_nmos[gds] at=$tau
  meas tran g4 find @n.xs.xm4.nsg13_lv_nmos[gm] at=$tau
  meas tran d4 find @n.xs.xm4.nsg13_lv_nmos[gds] at=$tau
  meas tran g5 find @n.xs.xm5.nsg13_lv_nmos[gm] at=$tau
  meas tran d5 find @n.xs.xm5.nsg13_lv_nmos[gds] at=$tau
  meas tran g7 find @n.xs.xm7.nsg13_lv_pmos[gm] at=$tau
  meas tran d7 find @n.xs.xm7.nsg13_lv_pmos[gds] at=$tau
  let ha = (xa_k - ($xbase))/2e-17
  let s2 = 2*$kt*$kappa
  let sin = s2*(abs(g1)+abs(d1)+abs(g4)+abs(d4))
  let sn = s2*(abs(g5)+abs(d5))
  let sp = s2*(abs(g7)+abs(d7))
  set ha = "$&ha"
  set sin = "$&sin"
  let w1 = abs(g1)
  let w5 = abs(g5)
  let w7 = abs(g7)
  set w1 = "$&w1"
  set w5 = "$&w5"
  set w7 = "$&w7"
  set sn = "$&sn"
  set sp = "$&sp"
  alter @ia[pulse] = [ 0 0 5n 1p 1p 0 10n ]
  alter @ix[pulse] = [ 0 20u $tau1 1p 1p 1f 10n ]
  tran 2p $tstop
  let xd = v(xs.xa)-v(xs.xb)
  meas tran xx_k find xd at=$tend
  let hx = (xx_k - ($xbase))/2e-17
  alter @ix[pulse] = [ 0 0 5n 1p 1p 0 10n ]
  let a_in = $vin + 2*($ha)^2*($sin)*($dtau)
  let a_n = $vn + 2*(hx-($ha))^2*($sn)*($dtau)
  let a_p = $vp + 2*hx^2*($sp)*($dtau)
  set vin = "$&a_in"
  set vn = "$&a_n"
  set vp = "$&a_p"
  let b1 = $o1 + ($ha)*($w1)*($dtau)
  let b5 = $o5 + (hx-($ha))*($w5)*($dtau)
  let b7 = $o7 + hx*($w7)*($dtau)
  set o1 = "$&b1"
  set o5 = "$&b5"
  set o7 = "$&b7"
  if $k = 2
    set ha0 = $ha
    set hx0 = "$&hx"
  end
end
let vr = 2*($kt)*(($cda)*($ha0)^2 + ($cxa)*($hx0)^2)
let gg = $g
let noise_pairs_mv = 1000*sqrt($vin)/abs(gg)
let noise_latch_n_mv = 1000*sqrt($vn)/abs(gg)
let noise_latch_p_mv = 1000*sqrt($vp)/abs(gg)
let noise_reset_mv = 1000*sqrt(vr)/abs(gg)
let noise_mv = 1000*sqrt($vin + $vn + $vp + vr)/abs(gg)
* offset weights: X(tend) moved by a gate-voltage error dv of one device is
* dv * integral(gm h dt); divided by g this is the input-referred weight
* (1 for an input device by construction: a check of the sampling)
let wgt1 = abs($o1/gg)
let wgt5 = abs($o5/gg)
let wgt7 = abs($o7/gg)
* Pelgrom: sigma(Vth) = A/sqrt(W L) per device, A = 3.9 mV um (nmos),
* 2.2 mV um (pmos) from the kit's mismatch model; four pair devices
* (6 x 0.18 um), two latch nmos (3 x 0.2), two latch pmos (1 x 0.13)
let s1 = 3.9/sqrt(6*0.18)
let s5 = 3.9/sqrt(3*0.2)
let s7 = 2.2/sqrt(1*0.13)
let sig = sqrt(4*(wgt1*s1)^2 + 2*(wgt5*s5)^2 + 2*(wgt7*s7)^2)
let tw = 1e12*(($tend) - ($t0))
let cda_ff = 1e15*$cda
let cxa_ff = 1e15*$cxa
echo "window_ps = $&tw"
echo "c_da_ff = $&cda_ff"
echo "c_xa_ff = $&cxa_ff"
echo "gain_x_per_v = $&gg"
echo "noise_pairs_mv = $&noise_pairs_mv"
echo "noise_latch_n_mv = $&noise_latch_n_mv"
echo "noise_latch_p_mv = $&noise_latch_p_mv"
echo "noise_reset_mv = $&noise_reset_mv"
echo "noise_mv = $&noise_mv"
echo "offset_weight_pair = $&wgt1"
echo "offset_weight_latch_n = $&wgt5"
echo "offset_weight_latch_p = $&wgt7"
echo "offset_sigma_pelgrom_mv = $&sig"
.endc
.end
