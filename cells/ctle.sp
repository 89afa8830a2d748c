* ctle: source-degenerated CML equaliser with its own bias mirror and an output level shift.
.subckt ctle inp inn outp outn ibias vdd vss
* bias mirror, L 1 um for output resistance (gm/gds 34)
XMd ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2              ; 25 uA at 2.5 uA/um: gm/ID 13.4, VGS 0.35 V (tt)
* tails
XMt1 sp ibias vss vss sg13_lv_nmos w=570u l=1u ng=114             ; x57 the diode: 1.5 mA a side at VDS 0.41 V (tt)
XMt2 sn ibias vss vss sg13_lv_nmos w=570u l=1u ng=114             ; (gm/ID 13.2, VDsat 0.15 V)
* input pair
XM1 dn inp sp vss sg13_lv_nmos w=200u l=0.13u ng=40               ; 7.5 uA/um: gm/ID 13.7, 20.6 mS (tt); L 0.13 for its high Vth,
XM2 dp inn sn vss sg13_lv_nmos w=200u l=0.13u ng=40               ; narrower than gm asks: VGS up for the margin at ff hot
* degeneration and zero
XRs sp sn vss rppd w=2u l=15.9u b=0 m=6                           ; 348 ohm: DC gain -6.4..-6.6 dB with the loads below
XRza sp za vss rppd w=10u l=0.5u b=0                              ; 2 x 20 ohm in series with Cs: keeps the pair degenerated
XCs za zb cap_cmim w=51.4u l=51.4u                                ; on the edges and caps the peak; 4.0 pF: zero ~100 MHz,
XRzb zb sn vss rppd w=10u l=0.5u b=0                              ; peaking 6.2..7.1 dB at 0.42..0.53 GHz (extracted)
* loads
XR1 vdd dn vss rppd w=2u l=5.08u b=0 m=6                          ; 115 ohm: (1.5 + 0.19) mA, 0.19 V drop (tt). Steering range
XR2 vdd dp vss rppd w=2u l=5.08u b=0 m=6                          ; 2 x 0.17 V against a 0.23 V boosted peak (tt)
* level shift to gain1: 0.10 V with the law of the drops (shaped sink into rppd)
XRl1 dp outp vss rppd w=2u l=3.96u b=0                            ; 547 ohm: with gain1's gates, the pole that ends the boost
XRl2 dn outn vss rppd w=2u l=3.96u b=0
XMl1 outp ibias vss vss sg13_lv_nmos w=60u l=1u ng=12             ; x6 the diode: 0.19 mA at VDS 0.8 V (tt)
XMl2 outn ibias vss vss sg13_lv_nmos w=60u l=1u ng=12
.ends ctle
