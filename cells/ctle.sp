* ctle -- source-degenerated CML equaliser, first stage of the AFE.
* NMOS pair with split tails; Rs (rppd) with Cs (cap_cmim) between the
* sources sets the DC gain ~ R_L/(Rs/2 + 1/gm) and the zero 1/(2 pi Rs Cs);
* rppd loads; a differential cap_cmim across the outputs puts the output pole
* near 1 GHz so that the boost peaks below 1 GHz instead of shelving up to the
* drains' own pole at several GHz.
* Holds its own bias mirror: tbias pushes 25 uA (tt, 25 C; shaped over
* temperature) into ibias; XMd sinks it, the tails copy it x60.
*
* Budget (architecture, section 2): DC gain -6 +-1 dB; peaking 6..8 dB near
* 625 MHz; input CM 0.95 +-0.03 V; load drop <= 0.22 V at ss_hot (105 C
* tails); <= 1% compression at 0.45 V diff input peak at ss_hot; 3.0 mA.
*
* Level and headroom plan (worked before sizing).  The gain stages chain
* DC-coupled after this stage, so all three stages share one load drop
* I/2 * R_L and one common mode.  Tails x1.3 at 105 C and x0.8 at -40 C
* against 25 C (assumed until tbias states its law):
*   drop at tt 0.157 V -> ss_hot 0.218 V (x1.3 tails, R_L wcs + tc1)
*   <= 0.22 V; ff_cold 0.118 V (x0.8, bcs).  Output CM = vdd - drop:
*   1.04 V (tt), 0.92 V (ss_hot), 1.14 V (ff_cold).
*   Input CM 0.95 V: the source node sits at 0.95 - VGS(1.5 mA) = 0.46 V (tt),
*   0.43 V (ss_hot).  At the outer peak (+-0.225 V a side, input CM 0.92 V,
*   ss_hot) the low side's source falls to 0.26 V: VDS(tail) >= 0.2 V.  The
*   high side's drain falls to ~0.81 V with its gate at up to 1.205 V (input
*   CM 0.98 V): still saturated by 28 mV at ss_hot (afe_op.sp).
*   Compression: a split-tail pair steers at most I/2 a side, a differential
*   output of 2 * drop; the 0.225 V output at the 0.45 V input peak uses 52%
*   of that at ss_hot (0.44 V), 72% at tt and 95% at ff_cold, so only ss_hot
*   meets 1% (afe_comp.sp: 0.8% ss_hot, 2.3% tt, 5.8% ff_cold).
* Measured (ctle_ac.sp, on its real load: gain1, gain2, slicers, wire):
*   DC -6.0 dB, peaking 6.6 dB at 0.89 GHz, +6.3 dB at 625 MHz over DC (tt);
*   7.2 dB at 0.81 GHz (ss_hot); 6.0 dB at 0.98 GHz (ff_cold).
.subckt ctle inp inn outp outn ibias vdd vss
* bias mirror, L 1 um for output resistance (gm/gds 34 at L 1.0, tt):
* XMd: 25 uA in 2 x 5 um fingers = 2.5 uA/um, gm/ID 13.4 (tt), VGS 0.35 V.
XMd ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
* tails: 114 fingers of 5 um (x57 the diode's area); at the tails' VDS 0.45 V
* against the diode's 0.35 V a finger carries 13.2 uA -> 1.50 mA a side (tt).
* gm/ID 13.2, VDS(sat) 0.15 V: saturated down to the 0.2 V floor.
XMt1 sp ibias vss vss sg13_lv_nmos w=570u l=1u ng=114
XMt2 sn ibias vss vss sg13_lv_nmos w=570u l=1u ng=114
* input pair: 1.5 mA in 400 um = 3.75 uA/um, gm/ID 17 at L 0.13 (table ~16.5,
* tt), gm 25.8 mS, fT 10 GHz in circuit (body effect: VGS 0.49 V).  Minimum
* L is the most linear here (velocity saturation).  Design scan at equal gain,
* 0.45 V peak, ss_hot, with L 0.5 tails: 400 um L 0.13 1.0%, 400 um L 0.2
* 1.2%, 250 um L 0.13 1.1%, 250 um L 0.3 2.3%; with this cell's L 1 tails
* (less tail-current modulation) 400 um L 0.13 gives 0.8% (afe_comp.sp).
XM1 outn inp sp vss sg13_lv_nmos w=400u l=0.13u ng=80
XM2 outp inn sn vss sg13_lv_nmos w=400u l=0.13u ng=80
* degeneration: 6 parallel rppd strips 2 um x 14.2 um (1871 ohm each:
* 129.3 ohm/um + 35 ohm of heads) = 312 ohm; gm*Rs/2 = 4.0, so 1/gm is 20% of
* the half-circuit degeneration; length trimmed for -6.0 dB at tt.
XRs sp sn vss rppd w=2u l=14.2u b=0 m=6
* zero: 42 um x 42 um cap_cmim = 2.65 pF between the sources (plus the tails'
* drain junctions) -> fz = 1/(2 pi Rs Cs) ~ 180 MHz, boost pole ~ (1 + gm
* Rs/2) fz; size picked with Co by ctle_ac.sp (peaking 6..8 dB at every
* corner) and afe_pulse.sp (pattern eye through the channel), see the report
XCs sp sn cap_cmim w=42u l=42u
* loads: 6 parallel rppd strips 2 um x 4.58 um (627 ohm each) = 104.5 ohm;
* 1.50 mA * 104.5 ohm = 0.157 V drop (tt).  The same 627 ohm strip, n in
* parallel for n x 0.25 mA a side, loads every stage (equal I*R_L).
* 0.25 mA a strip = 0.125 mA/um (rppd limit 1.2 mA/um).
XR1 vdd outn vss rppd w=2u l=4.58u b=0 m=6
XR2 vdd outp vss rppd w=2u l=4.58u b=0 m=6
* output pole: 20 um x 20 um cap_cmim = 0.60 pF across the outputs (1.2 pF a
* side) with R_L 104.5 ohm, the drains and gain1's input -> ~1 GHz
XCo outp outn cap_cmim w=20u l=20u
* wire: sources to Rs/Cs/tails, 40 um of Metal2 at ~0.2 fF/um -> 8 fF a side
Cws1 sp vss 8f
Cws2 sn vss 8f
* wire: loads to drains to the output cap, 30 um of Metal3 -> 6 fF a side
Cwo1 outp vss 6f
Cwo2 outn vss 6f
.ends ctle
