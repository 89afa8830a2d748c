* gain: gain1, the degenerated CML stage gain_core (also gain2) with the low-frequency shelf across R_s.
.subckt gain inp inn outp outn ibias vdd vss itail=2.0m rl=8.9u rs=4.9u rh=0.62u wp=48u rz=7.0u cz=72.4u ch=11u
.param n = {itail/0.5m}
Xcore inp inn outp outn ibias sp sn vdd vss gain_core itail={itail} rl={rl} rs={rs} rh={rh} wp={wp}
* shelf: R + C across R_s, n units of rppd - cap_cmim - rppd
XRza sp za vss rppd w=2u l={rz} b=0 m={n}                       ; R_s 385 ohm (4.9 um): gm R_s 5.7 at DC; R 470 ohm
XCz za zb cap_cmim w={cz} l={cz}                                ; (7.0 um): 211 in band, gm R_s 3.1, 3.0..3.1 dB of DC
XRzb zb sn vss rppd w=2u l={rz} b=0 m={n}                       ; loss; C 7.9 pF: zero 1/(2 pi (R + R_s) C) 24 MHz
*                                                               ; (tt), 20.0 / 29.9 MHz at ss_hot / ff_cold
* wire: shelf resistors to the capacitor's plates, 40 um of Metal2 a side
Cwz1 za vss 8f
Cwz2 zb vss 8f
* source capacitor: gain1's bandwidth on gain2's 40 um pair
XCh sp sn cap_cmim w={ch} l={ch}                                ; 180 fF: zero near 4 GHz with 211 ohm; 1.4 -> 1.7 GHz (tt)
.ends gain

.subckt gain_core inp inn outp outn ibias sp sn vdd vss itail=2.5m rl=8.6u rs=2.35u rh=0.62u wp=40u
.param n = {itail/0.5m}
* bias mirror
XMd ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2            ; 25 uA at 2.5 uA/um: gm/ID 13.4, VGS 0.35 V (tt)
* tails
XMt1 sp ibias vss vss sg13_lv_nmos w={n*90u} l=1u ng={n*18}     ; x9 the diode a unit: 0.24 mA a side at VDS 0.35..0.4 V (tt)
XMt2 sn ibias vss vss sg13_lv_nmos w={n*90u} l=1u ng={n*18}     ; (VDsat 0.15 V, under the 0.2 V floor)
* input pair, 4 um fingers
XM1 outn inp sp vss sg13_lv_nmos w={n*wp} l=0.13u ng={n*wp/4u} ; gain1 48 um: 5 uA/um, gm/ID 15.7; gain2 40 um: 5.9 uA/um,
XM2 outp inn sn vss sg13_lv_nmos w={n*wp} l=0.13u ng={n*wp/4u} ; gm/ID 14.8 (tt); L 0.13: high Vth, VGS - VDsat carries the peaks
* degeneration R_s, n units of rppd - rhigh - rppd; no DC current
XRsa sp ra vss rppd w=2u l={rs} b=0 m={n}                       ; rs sets the gain against the load: gain2's 2.35 um,
XRh ra rb vss rhigh w=5u l={rh} b=0 m={n}                       ; 177 ohm, gm R_s 3.0..3.1, +2.5 dB; rhigh 205 ohm
XRsb rb sn vss rppd w=2u l={rs} b=0 m={n}                       ; a unit, tc1 -2300 ppm/K: lowers R_s when hot (L3 flat)
* loads: n rppd strips of 2 um
XR1 vdd outn vss rppd w=2u l={rl} b=0 m={n}                     ; rl sets the drop, 0.27..0.28 V (tt): 0.12 mA/um (limit 1.2)
XR2 vdd outp vss rppd w=2u l={rl} b=0 m={n}
* wire: sources to Rs and tails, 30 um of Metal2 at ~0.2 fF/um
Cws1 sp vss 6f
Cws2 sn vss 6f
.ends gain_core
