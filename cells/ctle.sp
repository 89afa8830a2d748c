* ctle: source-degenerated CML equaliser with its own bias mirror and an output level shift.
.subckt ctle inp inn outp outn ibias vdd vss
* bias mirror, L 1 um for output resistance (gm/gds 34)
XMd ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2              ; 25 uA at 2.5 uA/um: gm/ID 13.4, VGS 0.35 V (tt)
* tails
XMt1 sp ibias vss vss sg13_lv_nmos w=570u l=1u ng=114             ; x57 the diode: 1.5 mA a side at VDS 0.44 V (tt)
XMt2 sn ibias vss vss sg13_lv_nmos w=570u l=1u ng=114             ; (gm/ID 13.2, VDsat 0.15 V)
* input pair
XM1 dn inp sp vss sg13_lv_nmos w=300u l=0.13u ng=60               ; 5 uA/um: gm/ID 15.6, 23.6 mS (tt); L 0.13 for its high
XM2 dp inn sn vss sg13_lv_nmos w=300u l=0.13u ng=60               ; Vth: VGS - VDsat against the 0.45 V peak at pad CM 0.98 V
* degeneration and zero
XRs sp sn vss rppd w=2u l=9.2u b=0 m=6                            ; 205 ohm: DC gain -6.6 dB with the loads below
XCs sp sn cap_cmim w=67.2u l=67.2u                                ; 6.8 pF: zero ~115 MHz, peaking 6..8 dB at 0.49..0.62 GHz
* loads
XR1 vdd dn vss rppd w=2u l=3.3u b=0 m=6                           ; 77 ohm: (1.52 + 0.25) mA, 0.136 V drop (tt); the drop is
XR2 vdd dp vss rppd w=2u l=3.3u b=0 m=6                           ; what the pair's margin at 105 C, 1.14 V allows
* level shift to gain1: 0.14 V with the law of the drops (shaped sink into rppd)
XRl1 dp outp vss rppd w=2u l=3.96u b=0                            ; 550 ohm: with gain1's gates, the pole that ends the boost
XRl2 dn outn vss rppd w=2u l=3.96u b=0
XMl1 outp ibias vss vss sg13_lv_nmos w=80u l=1u ng=16             ; x8 the diode: 0.25 mA at VDS 0.9 V (tt)
XMl2 outn ibias vss vss sg13_lv_nmos w=80u l=1u ng=16
* wire: sources to Rs, Cs and tails, 40 um of Metal2 at ~0.2 fF/um
Cws1 sp vss 8f
Cws2 sn vss 8f
* wire: loads to drains and to the level shift, 30 um of Metal3
Cwo1 dp vss 6f
Cwo2 dn vss 6f
.ends ctle
