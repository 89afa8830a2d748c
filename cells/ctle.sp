* ctle: source-degenerated CML equaliser with its own bias mirror and an output level shift.
.subckt ctle inp inn outp outn ibias vdd vss
* bias mirror, L 1 um for output resistance (gm/gds 34)
XMd ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2              ; 25 uA at 2.5 uA/um: gm/ID 13.4, VGS 0.35 V (tt)
* tails
XMt1 sp ibias vss vss sg13_lv_nmos w=570u l=1u ng=114             ; x57 the diode: 1.5 mA a side at VDS 0.41 V (tt)
XMt2 sn ibias vss vss sg13_lv_nmos w=570u l=1u ng=114             ; (gm/ID 13.2, VDsat 0.15 V)
* input pair
XM1 dn inp sp vss sg13_lv_nmos w=200u l=0.13u ng=40               ; 7.5 uA/um: gm/ID 13.7, 20.4 mS (tt); L 0.13 for its high Vth,
XM2 dp inn sn vss sg13_lv_nmos w=200u l=0.13u ng=40               ; narrower than gm asks: VGS up for the margin at ff hot
* degeneration and zero
XRs sp sn vss rppd w=2u l=15.9u b=0 m=6                           ; 348 ohm: 1 + gm Rs / 2 = 4.5, DC gain -6.5 dB with the loads
XCs sp sn cap_cmim w=32u l=32u                                    ; 1.54 pF: zero 360 MHz, poles 1.2 and 2.7 GHz (fit, drawn, tt)
* loads
XR1 vdd dn vss rppd w=2u l=5.08u b=0 m=6                          ; 115 ohm: (1.5 + 0.09) mA, 0.18 V drop (tt)
XR2 vdd dp vss rppd w=2u l=5.08u b=0 m=6
XCx dp dn cap_cmim w=8u l=8u                                      ; 0.10 pF across the drains, with their wiring's 75 fF a side
*                                                                   (drawn): the pole that ends the boost, peak 7.0..7.2 dB at
*                                                                   1.59..1.66 GHz, 4.6 dB at 625 MHz (drawn, tt); sized on the
*                                                                   extraction, so the schematic alone peaks at 1.87 GHz
* level shift to gain1: 0.11 V, DC only
XRl1 dp outp vss rppd w=2u l=8.8u b=0                             ; 1.17 kohm at 93 uA
XRl2 dn outn vss rppd w=2u l=8.8u b=0
XCf1 outp dp cap_cmim w=31u l=31u                                 ; 1.45 pF: carries the signal past Rl above 95 MHz, where Rl
XCf2 outn dn cap_cmim w=31u l=31u                                 ; into gain1's gates (0.25 pF) would be a 0.5 GHz pole; it
*                                                                   leaves a dip of 0.4 dB near 100 MHz (tt)
XMl1 outp ibias vss vss sg13_lv_nmos w=30u l=1u ng=6              ; x3 the diode: 93 uA at VDS 0.91 V (tt); small, as Cf carries
XMl2 outn ibias vss vss sg13_lv_nmos w=30u l=1u ng=6              ; the signal: 11 mV less drop in the loads
.ends ctle
