* slicer: StrongARM comparator with a cross-wired reference pair, 6-bit capacitive trim, NAND SR latch
.subckt slicer inp inn refp refn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
* clocked tails, one a pair: each pair's current set by its own common mode.
* W/L 19 (W/L 12: 561 ps decision at ss_hot); 10 x 0.52 um, not 5 x 0.26:
* at +-187 mV reference the two tails' mismatch refers to the input, and 4 x
* the area halves it (DR-46, attempt 2); costs 79 fF more on clk and 35 uW
* of clock
XMts ts clk vss vss sg13_lv_nmos w=10u l=0.52u ng=2
XMtr tr clk vss vss sg13_lv_nmos w=10u l=0.52u ng=2
* signal pair: 6 x 0.18 um (W/L 33), W*L 1.08 um^2 -> 3.75 mV a device.
* Low W/L for linearity at the thresholds, where the trim found at zero
* reference must hold: at +-187 mV the pairs' devices weigh 0.88..1.13 in the
* offset and the da/db trim 1.15..1.27 x its zero-reference weight (ss_hot;
* 8 x 0.13 um: 0.81..1.15 and 1.25..1.38 x)
XM1 da inp ts vss sg13_lv_nmos w=6u l=0.18u ng=4
XM2 db inn ts vss sg13_lv_nmos w=6u l=0.18u ng=4
* reference pair, cross-wired (refp acts as inn): same devices and tail, so
* its gm equals the signal pair's at every corner
XM3 db refp tr vss sg13_lv_nmos w=6u l=0.18u ng=4
XM4 da refn tr vss sg13_lv_nmos w=6u l=0.18u ng=4
* kickback return: firing, each pair draws its gate charge from its pins,
* the input's through gain2's 230 ohm, the reference's from the DAC's 480 fF;
* the pairs' CMs, so their gains, part during the decision, and the threshold
* moved 8.4 mV at +-187 mV (23..26 mV for a phase's four on a 350 fF bus).
* MOS capacitors of the pair's size, channel on kd, on in reset, return that
* charge as kd rises: a nominal slicer 0.54 mV off its reference at +-187 mV
* (ss_hot). A capacitor's own mismatch weighs 0.02 in the offset
XMk1 kd inp kd vss sg13_lv_nmos w=6u l=0.18u ng=4
XMk2 kd inn kd vss sg13_lv_nmos w=6u l=0.18u ng=4
XMk3 kd refp kd vss sg13_lv_nmos w=6u l=0.18u ng=4
XMk4 kd refn kd vss sg13_lv_nmos w=6u l=0.18u ng=4
* 600 ohm delays their turn-off to the tails' fall: at 1 kohm four slicers
* on 350 fF moved 9.9 mV at ff_cold
XRk clk kd vss rppd w=1u l=2.2u b=0
* latch: NMOS W/L 15 carries the pairs' ~0.5 mA and starts regeneration at
* Vgs ~0.7 V; 3 x 0.2 um, not 2 x 0.13: it weighs 1.4 in the input offset,
* sigma 7.6 -> 5.0 mV a device (noise-deck estimate 16.4 -> 13.2 mV, tt) at
* the same decision time. PMOS 1 um restores the winner, keeps xa/xb light
XM5 xa xb da vss sg13_lv_nmos w=3u l=0.2u
XM6 xb xa db vss sg13_lv_nmos w=3u l=0.2u
XM7 xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM8 xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u
* reset while clk is low. 0.5 um: with the 3 um latch NMOS, 0.3 um left
* 1.5 mV of hysteresis at ss_hot (a previous 1 lowered the threshold);
* 0.5 um: below 0.02 mV (slicer_hysteresis)
XMr1 da clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr2 db clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr3 xa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr4 xb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* buffers: a fixed load on xa/xb. The NAND inputs straight on xa/xb gave
* 2.7..4.5 mV of hysteresis (their PMOS turn on while xa/xb dip to ~0.58 V)
XB1a xa ya vdd vss slicer_inv wp=0.5u wn=0.5u
XB2a ya za vdd vss slicer_inv wp=1.5u wn=0.8u
XB1b xb yb vdd vss slicer_inv wp=0.5u wn=0.5u
XB2b yb zb vdd vss slicer_inv wp=1.5u wn=0.8u
* NAND SR latch: za low sets outp, zb low sets outn. Set side 1 um for the
* 4 fF output wire; feedback PMOS 0.3 um
XMs1 outp za vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs2 outp outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs3 outp outn s1 vss sg13_lv_nmos w=1u l=0.13u
XMs4 s1 za vss vss sg13_lv_nmos w=1u l=0.13u
XMs5 outn zb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs6 outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs7 outn outp s2 vss sg13_lv_nmos w=1u l=0.13u
XMs8 s2 zb vss vss sg13_lv_nmos w=1u l=0.13u
* trim decode: line low = capacitor on; side a (da, t < 0) for bit & trim5,
* side b (db, t > 0) for bit & !trim5; the sign NMOS is a shared footer
XIs trim5 t5b vdd vss slicer_inv wp=0.3u wn=0.3u
XFa fa trim5 vss vss sg13_lv_nmos w=1u l=0.13u
XFb fb t5b vss vss sg13_lv_nmos w=1u l=0.13u
XLa4 ca4 trim4 trim5 fa vdd vss slicer_line
XLa3 ca3 trim3 trim5 fa vdd vss slicer_line
XLa2 ca2 trim2 trim5 fa vdd vss slicer_line
XLa1 ca1 trim1 trim5 fa vdd vss slicer_line
XLa0 ca0 trim0 trim5 fa vdd vss slicer_line
XLb4 cb4 trim4 t5b fb vdd vss slicer_line
XLb3 cb3 trim3 t5b fb vdd vss slicer_line
XLb2 cb2 trim2 t5b fb vdd vss slicer_line
XLb1 cb1 trim1 t5b fb vdd vss slicer_line
XLb0 cb0 trim0 t5b fb vdd vss slicer_line
* binary MOS trim capacitors, gate on da/db, channel on the line. Unit
* 0.185 x 0.2 um, ~0.28 fF on - off on ~23 fF: one step 1.9..3.6 mV over CM
* 0.85..1.15 V and the corners (slicer_trim; CM alone moves it 1.35x), the
* least range 55.1 mV (ss_hot, 0.85 V; 0.18 um: 54.6). L 0.2: at 0.13 the
* overlap makes "off" 63 % of "on". The smallest cap_cmim (~2.1 fF) is
* about seven steps
XCa4 ca4 da ca4 vss sg13_lv_nmos w=0.185u l=0.2u m=16
XCa3 ca3 da ca3 vss sg13_lv_nmos w=0.185u l=0.2u m=8
XCa2 ca2 da ca2 vss sg13_lv_nmos w=0.185u l=0.2u m=4
XCa1 ca1 da ca1 vss sg13_lv_nmos w=0.185u l=0.2u m=2
XCa0 ca0 da ca0 vss sg13_lv_nmos w=0.185u l=0.2u m=1
XCb4 cb4 db cb4 vss sg13_lv_nmos w=0.185u l=0.2u m=16
XCb3 cb3 db cb3 vss sg13_lv_nmos w=0.185u l=0.2u m=8
XCb2 cb2 db cb2 vss sg13_lv_nmos w=0.185u l=0.2u m=4
XCb1 cb1 db cb1 vss sg13_lv_nmos w=0.185u l=0.2u m=2
XCb0 cb0 db cb0 vss sg13_lv_nmos w=0.185u l=0.2u m=1
* line decoupling, ~18x each bank's on-capacitance (~9.8 fF a unit): the
* da/db swing moves a line by ~1/18 of it, the same for every bit; at ~4x,
* codes +0 and -0 differed by 1.1 mV, now ~0.15 mV
XDa4 ca4 vss cap_cmim w=10.15u l=10.15u
XDa3 ca3 vss cap_cmim w=7.15u l=7.15u
XDa2 ca2 vss cap_cmim w=5.05u l=5.05u
XDa1 ca1 vss cap_cmim w=3.55u l=3.55u
XDa0 ca0 vss cap_cmim w=2.5u l=2.5u
XDb4 cb4 vss cap_cmim w=10.15u l=10.15u
XDb3 cb3 vss cap_cmim w=7.15u l=7.15u
XDb2 cb2 vss cap_cmim w=5.05u l=5.05u
XDb1 cb1 vss cap_cmim w=3.55u l=3.55u
XDb0 cb0 vss cap_cmim w=2.5u l=2.5u
* wire inside the cell: da/db 20 um of Metal1/Metal2 across the bank at
* ~0.2 fF/um; xa/xb 10 um
Cwda da vss 4f
Cwdb db vss 4f
Cwxa xa vss 2f
Cwxb xb vss 2f
* Metal1..Metal3 finger capacitors: they buy back the noise of the lower
* pre-gain, 2.08 -> 1.78 mV at ss_hot (1.74 on 8 x 0.13 um pairs), for 10 ps
* of decision and 4.1 uW; 4 fF on da/db is the cheaper in power, 1.5 fF on
* xa/xb in time
Cfda da vss 4f
Cfdb db vss 4f
Cfxa xa vss 1.5f
Cfxb xb vss 1.5f
.ends slicer

* slicer_inv: inverter, sizes from the instance
.subckt slicer_inv a y vdd vss wp=0.3u wn=0.3u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends slicer_inv

* slicer_line: trim line, NAND2 of bit and sign with the shared sign footer f;
* minimum sizes, the line's decoupling holds it during evaluation
.subckt slicer_line y bit sgn f vdd vss
XMpb y bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMps y sgn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMnb y bit f vss sg13_lv_nmos w=0.3u l=0.13u
.ends slicer_line
