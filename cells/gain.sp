* gain: degenerated CML gain stage with split tails, sized per 0.5 mA unit (n = itail / 0.5 mA).
.subckt gain inp inn outp outn ibias vdd vss itail=2.5m rl=8.6u rs=3.65u rh=0.62u wp=32u
.param n = {itail/0.5m}
* bias mirror
XMd ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2            ; 25 uA at 2.5 uA/um: gm/ID 13.4, VGS 0.35 V (tt)
* tails
XMt1 sp ibias vss vss sg13_lv_nmos w={n*90u} l=1u ng={n*18}     ; x9 the diode a unit: 0.24 mA a side at VDS 0.35..0.4 V (tt)
XMt2 sn ibias vss vss sg13_lv_nmos w={n*90u} l=1u ng={n*18}     ; (VDsat 0.15 V, under the 0.2 V floor)
* input pair, 4 um fingers
XM1 outn inp sp vss sg13_lv_nmos w={n*wp} l=0.13u ng={n*wp/4u} ; 48 um: 5 uA/um, gm/ID 15.6 (tt); L 0.13 for its high
XM2 outp inn sn vss sg13_lv_nmos w={n*wp} l=0.13u ng={n*wp/4u} ; Vth: VGS - VDsat carries the peaks
* degeneration, n units of rppd - rhigh - rppd; Rs carries no DC current
XRsa sp ra vss rppd w=2u l={rs} b=0 m={n}                       ; rs sets the gain against the load: +0.8 dB at gain2's 3.65 um
XRh ra rb vss rhigh w=5u l={rh} b=0 m={n}                       ; 185 ohm, a sixth of Rs: tc1 -2300 ppm/K lowers Rs when
XRsb rb sn vss rppd w=2u l={rs} b=0 m={n}                       ; hot, where gm falls faster than the law lifts it (L3 flat)
* loads: n rppd strips of 2 um
XR1 vdd outn vss rppd w=2u l={rl} b=0 m={n}                     ; rl sets the drop, 0.27..0.28 V (tt): 0.12 mA/um (limit 1.2)
XR2 vdd outp vss rppd w=2u l={rl} b=0 m={n}
* wire: sources to Rs and tails, 30 um of Metal2 at ~0.2 fF/um
Cws1 sp vss 6f
Cws2 sn vss 6f
.ends gain
