* dac_mid: 5-bit current-steering threshold DAC for the middle slicers.
*   outp - outn = (code - 15.5) * 4 mV  (-62 .. +62 mV), code = code4..code0, MSB first
*   zero high: every unit splits between both sides -> outp - outn = 0 (offset calibration)
* Unit: 1 uA = iref/10 (iref 10 uA flat, k*V/R_rppd from tbias) steered by an NMOS pair into
* outp or outn; bit k has 2^k units (m = 2^k), 31 units in all.
* Load: R_L = 2 x R_seg per side (R_seg = rppd w 1 um l 3.62 um, 1.00 kohm tt); tbias builds its
* iref resistor from the same segment, so LSB = 2 * (iref/10) * R_L (= 0.2*vdd * R_seg/R_ref for
* iref = 0.5*vdd/R_ref, as in the benches)
* holds its ratio over temperature (the segment's contact heads have -950 ppm/K, the body +170).
* CM: vdd - R_L * (I_tot/2 + I_cm), I_tot = 31 uA flat, I_cm = m_cm * icm/10 per side (shaped).
*   The flat part I_tot*R_L/2 = 31 mV; I_cm carries the rest: m_cm = 72 -> 144 mV at tt,
*   CM = vdd - 0.175 V. Set CM by m_cm (units of icm/10).
* Bias: iref and icm pins are self-biased wide-swing cascode references (pin = VGS + I*R_sb);
*   the pins of the four DACs are tied at tbias, and the identical references split 40 uA.
* Supply: 31 uA steered + 2 x 72 uA CM from vdd; 10 uA iref + 10 uA icm into the pins.
.subckt dac_mid code4 code3 code2 code1 code0 zero vdd vss iref icm outp outn

* ---- reference: iref pin -> R_sb -> ng; cascode gate = iref pin (vcas) --------------------
XRsb  iref ng vss rppd w=0.5u l=22u b=0          ; R_sb 11.5 kohm: 10 uA x 11.5k = 0.11 V splits VGS(Mr) 0.45 between Mr (VDS 0.18..0.24) and Mrc (VDS 0.13..0.23)
XMrc  ng iref xr vss sg13_lv_nmos w=0.8u l=0.5u m=13   ; ref cascode, 1.3 x the unit cascode: it sits at VDS 0.13..0.23 (edge of saturation); the extra width returns the VGS it loses there, so Mr sees the units' VDS (0.18/0.18 V at -40 C, 0.24/0.24 V at 105 C, tt)
XMr   xr ng vss vss sg13_lv_nmos w=0.3u l=2u m=10      ; ref source = 10 units: 1 uA in w 0.3 l 2 = 6.7 uA/um at L 1.0 density -> gm/ID 9, VGS 0.45, vdsat 0.20 (tt); L 2 doubles gm/gds (34 at L 1.0)
XCng  ng vss cap_cmim w=7u l=7u                        ; 74 fF: holds the unit gate line against switch feed-through

* ---- CM reference: icm pin -> R_sbc -> ngc; cascode gate = icm pin -------------------------
XRsbc icm ngc vss rppd w=0.5u l=22u b=0          ; as R_sb (icm 10 uA at 25 C)
XMcrc ngc icm xc vss sg13_lv_nmos w=0.8u l=0.5u m=13   ; as XMrc (1.3 x)
XMcr  xc ngc vss vss sg13_lv_nmos w=0.3u l=2u m=10     ; as XMr: 10 units of icm/10
XCngc ngc vss cap_cmim w=7u l=7u                       ; 74 fF decoupling

* ---- CM sinks: m_cm = 72 units of icm/10 per side (144 mV of shaped drop on 2k) ----------------
XMcmp ycp ngc vss vss sg13_lv_nmos w=0.3u l=2u m=72    ; unit as XMcr, m_cm = 72
XMckp outp icm ycp vss sg13_lv_nmos w=0.8u l=0.5u m=72 ; cascode: keeps the sink's ro off the load (gm/gds 28 at L 0.5)
XMcmn ycn ngc vss vss sg13_lv_nmos w=0.3u l=2u m=72
XMckn outn icm ycn vss sg13_lv_nmos w=0.8u l=0.5u m=72

* ---- loads: 2 segments a side (R_L 2.0 kohm at tt) --------------------------------------------
XRp1 vdd rp1 vss rppd w=1u l=3.62u b=0           ; R_seg 1.00 kohm: 260 ohm/sq x 3.6 sq + 2 heads; unit I 1 uA x 2k = 2 mV = LSB/2
XRp2 rp1 outp vss rppd w=1u l=3.62u b=0
XRn1 vdd rn1 vss rppd w=1u l=3.62u b=0
XRn2 rn1 outn vss rppd w=1u l=3.62u b=0

* ---- outputs: kickback caps, zero short, wire --------------------------------------------------
XCop  outp vdd cap_cmim w=16.3u l=16.3u          ; 400 fF: 4 slicer ref pins kick (~1 fC each) -> ~2 mV a kick; tau 2k x 0.56 pF = 1.1 ns
XCon  outn vdd cap_cmim w=16.3u l=16.3u          ; to vdd: the loads hang from vdd, so supply steps move both alike
XMz   outp zb outn vdd sg13_lv_pmos w=4u l=0.13u ; zero: ~0.9 kohm at VSG ~1.0 V across 2 x 2k: divides what unit mismatch leaves in zero by ~5
Cwp   outp vss 100f                              ; wire: 500 um of Metal3 along 4 slicers (one per phase) at ~0.2 fF/um -> 100 fF
Cwn   outn vss 100f                              ; wire: as Cwp

* ---- zero inverter ---------------------------------------------------------------------------
XMzn  zb zero vss vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum logic: drives 10 NAND inputs and Mz (static, no delay need)
XMzp  zb zero vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* ---- steering cells: bit k = 2^k units --------------------------------------------------------
* unit: XMcs source (as XMr), XMca cascode (gm/ID 20 at L 0.5 (tt): 1.29 uA/um -> 1 uA in 0.8 um, VGS 0.31;
* drain at the tail, VDS ~0.4 V, gm/gds 28), switch pair
* w 0.15 l 0.13: 6.7 uA/um -> gm/ID 14 (tt), VGS 0.52 (0.49..0.66 over corners and -40..105 C)
* -> tail at vdd - VGS, switch VDS >= 0.14 V at the lowest output (vdd - 0.21).
* gn = code OR zero sinks from outn (outp - outn rises);
* gp = (NOT code) OR zero sinks from outp. NAND2s of minimum logic (w 0.3 series, FO4 64 ps tt).
* bit 4 (16 units)
XMcs4 c4 ng vss vss sg13_lv_nmos w=0.3u l=2u m=16
XMca4 t4 iref c4 vss sg13_lv_nmos w=0.8u l=0.5u m=16
XMsp4 outp gp4 t4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
XMsn4 outn gn4 t4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
XMi4n cb4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi4p cb4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa4n gn4 cb4 a4 vss sg13_lv_nmos w=0.3u l=0.13u
XMb4n a4 zb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMa4p gn4 cb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMb4p gn4 zb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMc4n gp4 code4 d4 vss sg13_lv_nmos w=0.3u l=0.13u
XMd4n d4 zb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMc4p gp4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd4p gp4 zb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* bit 3 (8 units)
XMcs3 c3 ng vss vss sg13_lv_nmos w=0.3u l=2u m=8
XMca3 t3 iref c3 vss sg13_lv_nmos w=0.8u l=0.5u m=8
XMsp3 outp gp3 t3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
XMsn3 outn gn3 t3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
XMi3n cb3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi3p cb3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa3n gn3 cb3 a3 vss sg13_lv_nmos w=0.3u l=0.13u
XMb3n a3 zb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMa3p gn3 cb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMb3p gn3 zb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMc3n gp3 code3 d3 vss sg13_lv_nmos w=0.3u l=0.13u
XMd3n d3 zb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMc3p gp3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd3p gp3 zb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* bit 2 (4 units)
XMcs2 c2 ng vss vss sg13_lv_nmos w=0.3u l=2u m=4
XMca2 t2 iref c2 vss sg13_lv_nmos w=0.8u l=0.5u m=4
XMsp2 outp gp2 t2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
XMsn2 outn gn2 t2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
XMi2n cb2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi2p cb2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa2n gn2 cb2 a2 vss sg13_lv_nmos w=0.3u l=0.13u
XMb2n a2 zb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMa2p gn2 cb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMb2p gn2 zb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMc2n gp2 code2 d2 vss sg13_lv_nmos w=0.3u l=0.13u
XMd2n d2 zb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMc2p gp2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd2p gp2 zb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* bit 1 (2 units)
XMcs1 c1 ng vss vss sg13_lv_nmos w=0.3u l=2u m=2
XMca1 t1 iref c1 vss sg13_lv_nmos w=0.8u l=0.5u m=2
XMsp1 outp gp1 t1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
XMsn1 outn gn1 t1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
XMi1n cb1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi1p cb1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa1n gn1 cb1 a1 vss sg13_lv_nmos w=0.3u l=0.13u
XMb1n a1 zb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMa1p gn1 cb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMb1p gn1 zb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMc1n gp1 code1 d1 vss sg13_lv_nmos w=0.3u l=0.13u
XMd1n d1 zb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMc1p gp1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd1p gp1 zb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* bit 0 (1 unit)
XMcs0 c0 ng vss vss sg13_lv_nmos w=0.3u l=2u m=1
XMca0 t0 iref c0 vss sg13_lv_nmos w=0.8u l=0.5u m=1
XMsp0 outp gp0 t0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
XMsn0 outn gn0 t0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
XMi0n cb0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi0p cb0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa0n gn0 cb0 a0 vss sg13_lv_nmos w=0.3u l=0.13u
XMb0n a0 zb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMa0p gn0 cb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMb0p gn0 zb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMc0n gp0 code0 d0 vss sg13_lv_nmos w=0.3u l=0.13u
XMd0n d0 zb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMc0p gp0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd0p gp0 zb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends dac_mid
