* slicer: StrongARM comparator with a cross-wired reference pair, 6-bit trim in series with the reference, NAND SR latch
.subckt slicer inp inn refp refn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 bias vdd vss
* clocked tails, one a pair: each pair's current set by its own common mode.
* W/L 19 (W/L 12: 561 ps decision at ss_hot); 5 x 0.26 um, not 2.5 x 0.13:
* at +-187 mV reference the two tails' mismatch refers to the input (worst
* trimmed offset of 7 tt samples 15.5 -> 8.3 mV); costs 20 fF more on clk
XMts ts clk vss vss sg13_lv_nmos w=5u l=0.26u ng=2
XMtr tr clk vss vss sg13_lv_nmos w=5u l=0.26u ng=2
* signal pair: W*L 1.04 um^2 -> 3.8 mV a device; gm/ID 8.6 at 32 uA/um (tt);
* L 0.13 for the highest fT over the ~50 ps integration
XM1 da inp ts vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 db inn ts vss sg13_lv_nmos w=8u l=0.13u ng=4
* reference pair, cross-wired (refp acts as inn): same devices and tail, so
* its gm equals the signal pair's at every corner
XM3 db gp tr vss sg13_lv_nmos w=8u l=0.13u ng=4
XM4 da gn tr vss sg13_lv_nmos w=8u l=0.13u ng=4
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
* trim: a voltage in series with each reference gate. Both gates sink
* through R_T, (31 + t) units from gp and (31 - t) from gn: t lowers gp - gn
* by t x 2 x 1.13 mV and the pair's CM stays 35 mV below the line's at every
* code. Sinking from one gate only (attempt 1) moved the pair's CM with |t|:
* steps 2.54 / 1.73 mV for +-1 at +187 mV (CM 0.85, tt), since each tail
* follows its pair's CM. The pair sees the rest one to one at any reference
* (DR-43). A PMOS bank returns the same currents at the line's end of R_T:
* the trim's current stays out of the DAC's load
XRp refp gp vss rppd w=1u l=17u b=0       ; R_T 4.4 kohm: x 0.256 uA = 1.13 mV a unit (tt), I x R flat within 1 % over corners and -40..105 C
XRn refn gn vss rppd w=1u l=17u b=0
XCp refp gp cap_cmim w=14u l=14u          ; ~300 fF across R_T: the gate follows the line in the decision (100 fF: step 8 % lower at 0.85 V CM); tau 1.3 ns
XCn refn gn cap_cmim w=14u l=14u
* sink banks: units w 1 l 16 as the DAC's, from its bias line (1.04 uA at
* tt); stacks of 4 and 2 for the low bits keep the ratios exact and flat
XMu0a u0 bias u0a vss sg13_lv_nmos w=1u l=16u ; bit 0, 4 in series: 0.256 uA
XMu0b u0a bias u0b vss sg13_lv_nmos w=1u l=16u
XMu0c u0b bias u0c vss sg13_lv_nmos w=1u l=16u
XMu0d u0c bias vss vss sg13_lv_nmos w=1u l=16u
XMu1a u1 bias u1a vss sg13_lv_nmos w=1u l=16u ; bit 1, 2 in series
XMu1b u1a bias vss vss sg13_lv_nmos w=1u l=16u
XMu2 u2 bias vss vss sg13_lv_nmos w=1u l=16u  ; bit 2, one unit
XMu3 u3 bias vss vss sg13_lv_nmos w=1u l=16u m=2
XMu4 u4 bias vss vss sg13_lv_nmos w=1u l=16u m=4
* fixed bank, 31 units, the same groups behind switches held on: always on
* the sign's side, matched to the variable bank's drops (without the
* switches, codes +0 and -0 differed by 0.35 mV)
XMf0a f0 bias f0a vss sg13_lv_nmos w=1u l=16u
XMf0b f0a bias f0b vss sg13_lv_nmos w=1u l=16u
XMf0c f0b bias f0c vss sg13_lv_nmos w=1u l=16u
XMf0d f0c bias vss vss sg13_lv_nmos w=1u l=16u
XMf1a f1 bias f1a vss sg13_lv_nmos w=1u l=16u
XMf1b f1a bias vss vss sg13_lv_nmos w=1u l=16u
XMf2 f2 bias vss vss sg13_lv_nmos w=1u l=16u
XMf3 f3 bias vss vss sg13_lv_nmos w=1u l=16u m=2
XMf4 f4 bias vss vss sg13_lv_nmos w=1u l=16u m=4
XSf0 s vss f0 vdd sg13_lv_pmos w=0.3u l=0.13u
XSf1 s vss f1 vdd sg13_lv_pmos w=0.3u l=0.13u
XSf2 s vss f2 vdd sg13_lv_pmos w=0.3u l=0.13u
XSf3 s vss f3 vdd sg13_lv_pmos w=0.3u l=0.13u
XSf4 s vss f4 vdd sg13_lv_pmos w=0.3u l=0.13u
* a bit on joins the sign's side s, off the other side x; the sign steers
* s to gp (trim5 low) or gn and x the other way. PMOS switches: the gates
* sit at 0.7..1.3 V, where an NMOS switch from vdd barely turns on (its
* drop took units out of saturation: 0.12 mV between codes +0 and -0)
XSs0 s tb0 u0 vdd sg13_lv_pmos w=0.3u l=0.13u
XSs1 s tb1 u1 vdd sg13_lv_pmos w=0.3u l=0.13u
XSs2 s tb2 u2 vdd sg13_lv_pmos w=0.3u l=0.13u
XSs3 s tb3 u3 vdd sg13_lv_pmos w=0.3u l=0.13u
XSs4 s tb4 u4 vdd sg13_lv_pmos w=0.3u l=0.13u
XSx0 x trim0 u0 vdd sg13_lv_pmos w=0.3u l=0.13u
XSx1 x trim1 u1 vdd sg13_lv_pmos w=0.3u l=0.13u
XSx2 x trim2 u2 vdd sg13_lv_pmos w=0.3u l=0.13u
XSx3 x trim3 u3 vdd sg13_lv_pmos w=0.3u l=0.13u
XSx4 x trim4 u4 vdd sg13_lv_pmos w=0.3u l=0.13u
XSsp gp trim5 s vdd sg13_lv_pmos w=1u l=0.13u   ; 1 um: up to 16 uA
XSsn gn t5b s vdd sg13_lv_pmos w=1u l=0.13u
XSxp gp t5b x vdd sg13_lv_pmos w=1u l=0.13u
XSxn gn trim5 x vdd sg13_lv_pmos w=1u l=0.13u
* return banks: PMOS units copy a 4-stack unit's 0.256 uA, steered as the
* sinks. W/L 0.5 for weak inversion: saturated ~0.1 V below vdd, the
* headroom above the line at the top of its range
XMud pd bias pda vss sg13_lv_nmos w=1u l=16u
XMue pda bias pdb vss sg13_lv_nmos w=1u l=16u
XMuf pdb bias pdc vss sg13_lv_nmos w=1u l=16u
XMug pdc bias vss vss sg13_lv_nmos w=1u l=16u
XMpd pd pd vdd vdd sg13_lv_pmos w=2u l=4u
XMo0 o0 pd vdd vdd sg13_lv_pmos w=2u l=4u
XMo1 o1 pd vdd vdd sg13_lv_pmos w=2u l=4u m=2
XMo2 o2 pd vdd vdd sg13_lv_pmos w=2u l=4u m=4
XMo3 o3 pd vdd vdd sg13_lv_pmos w=2u l=4u m=8
XMo4 o4 pd vdd vdd sg13_lv_pmos w=2u l=4u m=16
XMof os pd vdd vdd sg13_lv_pmos w=2u l=4u m=31
* 1 um switches: 16 uA through two in series leave the units >= 0.1 V
XQs0 os tb0 o0 vdd sg13_lv_pmos w=0.3u l=0.13u
XQs1 os tb1 o1 vdd sg13_lv_pmos w=0.3u l=0.13u
XQs2 os tb2 o2 vdd sg13_lv_pmos w=0.3u l=0.13u
XQs3 os tb3 o3 vdd sg13_lv_pmos w=1u l=0.13u
XQs4 os tb4 o4 vdd sg13_lv_pmos w=1u l=0.13u
XQx0 ox trim0 o0 vdd sg13_lv_pmos w=0.3u l=0.13u
XQx1 ox trim1 o1 vdd sg13_lv_pmos w=0.3u l=0.13u
XQx2 ox trim2 o2 vdd sg13_lv_pmos w=0.3u l=0.13u
XQx3 ox trim3 o3 vdd sg13_lv_pmos w=1u l=0.13u
XQx4 ox trim4 o4 vdd sg13_lv_pmos w=1u l=0.13u
XQsp refp trim5 os vdd sg13_lv_pmos w=1u l=0.13u
XQsn refn t5b os vdd sg13_lv_pmos w=1u l=0.13u
XQxp refp t5b ox vdd sg13_lv_pmos w=1u l=0.13u
XQxn refn trim5 ox vdd sg13_lv_pmos w=1u l=0.13u
* trim inverters
XIs trim5 t5b vdd vss slicer_inv
XI0 trim0 tb0 vdd vss slicer_inv
XI1 trim1 tb1 vdd vss slicer_inv
XI2 trim2 tb2 vdd vss slicer_inv
XI3 trim3 tb3 vdd vss slicer_inv
XI4 trim4 tb4 vdd vss slicer_inv
* wire inside the cell: da/db 10 um of Metal1/Metal2 at ~0.2 fF/um (no
* trim bank on them now); xa/xb 10 um
Cwda da vss 2f
Cwdb db vss 2f
Cwxa xa vss 2f
Cwxb xb vss 2f
.ends slicer

* slicer_inv: inverter, sizes from the instance
.subckt slicer_inv a y vdd vss wp=0.3u wn=0.3u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends slicer_inv
