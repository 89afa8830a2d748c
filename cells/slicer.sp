* slicer: StrongARM comparator with a cross-wired reference pair, 6-bit
* capacitive offset trim on the integrating nodes, NAND SR output latch.
*
* outp = vdd when (inp - inn) > (refp - refn) at the rising edge of clk;
* outp/outn hold through the reset half (clk low).
* Decides sign((inp-inn) - (refp-refn) - v_off + t),
*   t = s * code(trim4..0) * step,  s = +1 for trim5 = 0, -1 for trim5 = 1
*   (sign-magnitude; step 1.8..2.7 mV, see the trim bench).
*
* Nodes: da/db integrating (drain) nodes, da falls first when the input wins;
* xa/xb latch nodes, xa low = positive decision; ya/za, yb/zb the two-inverter
* buffers between the latch nodes and the SR latch.
*
* Sizes: gm/ID and fT from the project's sizing tables (sg13_lv, VDS 0.6 V);
* decision, trim, noise, kickback and power from bench/decks/slicer_*.sp.
* Known misses (tt / ss_hot / ff_cold): decision at 5 mV 362 / 516 / 262 ps
* (limit 350 at ss_hot); noise 1.27 / 1.67 / 1.00 mV rms (0.5); untrimmed
* offset sigma by the ISF-weighted Pelgrom estimate 14.5 / 16.6 / 13.5 mV
* (12); power 47 uW at tt (35).  All from the pre-latch gain: the reference
* pair halves the signal's share of the integrating current, so the latch
* NMOS (noise, mismatch) and the latch nodes' reset noise refer ~1:1 to the
* input.
.subckt slicer inp inn refp refn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
* --- clocked tails, one a pair so each pair's current is set by its own CM ---
* 2.5 um: pulls ts/tr to ~0.3 V within 20 ps of the edge; the pairs then run
* at ~30 uA/um peak (gm/ID ~8.6, fT 25 GHz at VGS 0.65, L 0.13, tt); 1.6 um
* raised gm/ID (noise 1.07 mV) but the 5 mV decision at ss_hot grew to 561 ps.
XMts ts clk vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XMtr tr clk vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
* --- signal pair: inp -> da, inn -> db ---
* 8 um x 0.13 um: W*L 1.04 um^2 for offset (kit 3.9 mV*um per device -> 3.8 mV);
* 260 uA peak at 32 uA/um (gm/ID 8.6, tt); input capacitance 6.4 fF (reset)
* / 13.3 fF (evaluated) a side, tt.  L 0.13 keeps fT highest (the integration
* is ~50 ps).
XM1 da inp ts vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 db inn ts vss sg13_lv_nmos w=8u l=0.13u ng=4
* --- reference pair, cross-wired (refp acts as inn, refn as inp); identical
*     devices and tail so its gm equals the signal pair's at every corner ---
XM3 db refp tr vss sg13_lv_nmos w=8u l=0.13u ng=4
XM4 da refn tr vss sg13_lv_nmos w=8u l=0.13u ng=4
* --- cross-coupled latch ---
* NMOS 2 um: source follower for the ~0.5 mA pair current during the second
* integration phase, and the fast half of the regeneration (Vgs ~0.7 V when it
* starts); PMOS 1 um: restores the winning side, smaller keeps xa/xb light.
XM5 xa xb da vss sg13_lv_nmos w=2u l=0.13u
XM6 xb xa db vss sg13_lv_nmos w=2u l=0.13u
XM7 xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM8 xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u
* --- reset to vdd while clk is low.  0.3 um: da/db (23 fF + the tail node
*     behind them) end the 1.6 ns reset half 9..14 mV below vdd at ss_hot; what
*     the previous decision leaves is 0.27 mV of hysteresis at ss_hot,
*     0.02 mV at tt and ff_cold (hysteresis bench), against 0.3 um of extra
*     drain and clock load for a wider device. ---
XMr1 da clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMr2 db clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMr3 xa clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMr4 xb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* --- two-inverter buffers: the latch nodes see a fixed, state-independent load.
*     (The NAND inputs on xa/xb directly gave 2.7..4.5 mV of hysteresis: the
*     low output's NAND PMOS turns on while xa/xb dip to ~0.58 V.) ---
XB1a xa ya vdd vss slicer_inv wp=0.5u wn=0.5u
XB2a ya za vdd vss slicer_inv wp=1.5u wn=0.8u
XB1b xb yb vdd vss slicer_inv wp=0.5u wn=0.5u
XB2b yb zb vdd vss slicer_inv wp=1.5u wn=0.8u
* --- NAND SR latch: za low sets outp, zb low sets outn; holds while za = zb = 1.
*     Set-side devices 1 um drive the 4 fF output wire; feedback PMOS 0.3 um. ---
XMs1 outp za vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs2 outp outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs3 outp outn s1 vss sg13_lv_nmos w=1u l=0.13u
XMs4 s1 za vss vss sg13_lv_nmos w=1u l=0.13u
XMs5 outn zb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs6 outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs7 outn outp s2 vss sg13_lv_nmos w=1u l=0.13u
XMs8 s2 zb vss vss sg13_lv_nmos w=1u l=0.13u
* --- trim decode (static): bank line low = capacitor on.
*     Side a (cap on da, t < 0) on for trim_k & trim5; side b (db, t > 0) on for
*     trim_k & !trim5.  NAND2 per line with the sign NMOS shared as a footer. ---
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
* --- binary MOS trim capacitors, gate on the integrating node, channel on the
*     line.  Unit 0.18 x 0.2 um: on - off = 0.28 fF (tt; 0.26 ss_hot, 0.30
*     ff_cold, gate 0.8..1.2 V); the integrating nodes (23 fF) give ~8 mV/fF,
*     so one unit is 2.0..2.6 mV over the corners (0.2 um gave 2.87 mV at
*     ff_cold).  L 0.2: at L 0.13 the overlap makes "off" 63% of "on".
*     cap_cmim cannot do this: its smallest device (1.14 x 1.14 um, the
*     kit's 1.3 um^2 minimum) is ~2.1 fF, about seven LSBs. ---
XCa4 ca4 da ca4 vss sg13_lv_nmos w=0.18u l=0.2u m=16
XCa3 ca3 da ca3 vss sg13_lv_nmos w=0.18u l=0.2u m=8
XCa2 ca2 da ca2 vss sg13_lv_nmos w=0.18u l=0.2u m=4
XCa1 ca1 da ca1 vss sg13_lv_nmos w=0.18u l=0.2u m=2
XCa0 ca0 da ca0 vss sg13_lv_nmos w=0.18u l=0.2u m=1
XCb4 cb4 db cb4 vss sg13_lv_nmos w=0.18u l=0.2u m=16
XCb3 cb3 db cb3 vss sg13_lv_nmos w=0.18u l=0.2u m=8
XCb2 cb2 db cb2 vss sg13_lv_nmos w=0.18u l=0.2u m=4
XCb1 cb1 db cb1 vss sg13_lv_nmos w=0.18u l=0.2u m=2
XCb0 cb0 db cb0 vss sg13_lv_nmos w=0.18u l=0.2u m=1
* --- line decoupling, ~18x each bank's on-capacitance (0.54 fF a unit ->
*     ~9.8 fF a unit): the da/db swing then moves a line by ~1/18 of it, equally
*     for every bit (binary weights hold), and the off side's line motion no
*     longer depends on which gate holds it (with ~4x, codes +0 and -0 differed
*     by 1.1 mV; now by ~0.15 mV).  cap_cmim 1.5 fF/um^2 + 0.04 fF/um; the lines
*     are static, so no switching energy. ---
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
* --- wire (cell-internal, the pins' own wires are in lane/slicers.sp):
*     da/db: 20 um of Metal1/Metal2 across the bank at ~0.2 fF/um -> 4 fF each;
*     xa/xb: 10 um -> 2 fF each ---
Cwda da vss 4f
Cwdb db vss 4f
Cwxa xa vss 2f
Cwxb xb vss 2f
.ends slicer

* inverter, sizes from the instance
.subckt slicer_inv a y vdd vss wp=0.3u wn=0.3u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends slicer_inv

* one trim line: NAND2(bit, sign) whose sign NMOS is the shared footer f
* (line = vdd unless bit and sign are both high); minimum sizes, the line's
* decoupling capacitor holds it during evaluation
.subckt slicer_line y bit sgn f vdd vss
XMpb y bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMps y sgn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMnb y bit f vss sg13_lv_nmos w=0.3u l=0.13u
.ends slicer_line
