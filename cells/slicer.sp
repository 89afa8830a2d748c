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
* trim: a voltage in series with each reference gate, t x 2.26 mV split
* CM-neutral: t > 0 draws t units through R_T from gp and drives t units
* through R_T into gn (t < 0 the other way); the pair sees gp - gn one to
* one at any reference (DR-43). Each tail follows its pair's CM, so the CM
* must not move: a sink on one gate only gave steps 2.54 / 1.73 mV for +-1
* at +187 mV (0.85 V CM, tt); standing sinks on both gates, 35 mV low, -16 %.
* Hazard: the sourcing bank needs ~0.1 V under vdd; with the line at CM +
* ref/2 above ~1.1 V (tt) that side's step falls.
* Every unit runs all the time and is steered: a bit on through R_T, off
* straight to the line. Each line gets an NMOS and a PMOS bank of equal
* current, so it carries nothing at any code (the banks' mismatch, constant)
* and the DAC's load sees no trim. Units switched off and on kicked their gate
* lines (the PMOS one ~6 pF on 0.26 uA, ~1 us): the search kept bits a step late
XRp refp gp vss rppd w=1u l=17u b=0       ; R_T 4.4 kohm: x 0.256 uA = 1.13 mV a unit, two per step (tt); I x R flat within 1 % over corners and -40..105 C
XRn refn gn vss rppd w=1u l=17u b=0
XCp refp gp cap_cmim w=14u l=14u          ; ~300 fF across R_T: the gate follows the line in the decision (100 fF: step 6 % lower at 0.85 V CM); tau 1.3 ns
XCn refn gn cap_cmim w=14u l=14u
* NMOS banks: units w 1 l 16 as the DAC's, from its bias line (1.04 uA at
* tt); stacks of 4 and 2 for the low bits keep the ratios exact and flat.
* PMOS banks copy a 4-stack unit's 0.256 uA; W/L 0.5 for weak inversion:
* saturated ~0.1 V below vdd. PMOS switches, width with the bit's current:
* the nodes sit at 0.7..1.3 V, where an NMOS switch from vdd barely turns on.
* Each bank's bits meet in its node c, which the sign gives to the gate or
* to the line: at code 0 gp and gn carry alike nodes at either sign (banks
* steered between the gates made codes +0 and -0 differ by 1.5 mV with
* mismatch, tt, sample 1)
* gp: ap draws for t > 0, cp drives for t < 0
XMap0a ap0 bias ap0a vss sg13_lv_nmos w=1u l=16u
XMap0b ap0a bias ap0b vss sg13_lv_nmos w=1u l=16u
XMap0c ap0b bias ap0c vss sg13_lv_nmos w=1u l=16u
XMap0d ap0c bias vss vss sg13_lv_nmos w=1u l=16u
XMap1a ap1 bias ap1a vss sg13_lv_nmos w=1u l=16u
XMap1b ap1a bias vss vss sg13_lv_nmos w=1u l=16u
XMap2 ap2 bias vss vss sg13_lv_nmos w=1u l=16u
XMap3 ap3 bias vss vss sg13_lv_nmos w=1u l=16u m=2
XMap4 ap4 bias vss vss sg13_lv_nmos w=1u l=16u m=4
XAPs0 apc tb0 ap0 vdd sg13_lv_pmos w=0.3u l=0.13u
XAPl0 refp trim0 ap0 vdd sg13_lv_pmos w=0.3u l=0.13u
XAPs1 apc tb1 ap1 vdd sg13_lv_pmos w=0.6u l=0.13u
XAPl1 refp trim1 ap1 vdd sg13_lv_pmos w=0.6u l=0.13u
XAPs2 apc tb2 ap2 vdd sg13_lv_pmos w=1.2u l=0.13u
XAPl2 refp trim2 ap2 vdd sg13_lv_pmos w=1.2u l=0.13u
XAPs3 apc tb3 ap3 vdd sg13_lv_pmos w=2.4u l=0.13u
XAPl3 refp trim3 ap3 vdd sg13_lv_pmos w=2.4u l=0.13u
XAPs4 apc tb4 ap4 vdd sg13_lv_pmos w=4.8u l=0.13u
XAPl4 refp trim4 ap4 vdd sg13_lv_pmos w=4.8u l=0.13u
XAPg gp trim5 apc vdd sg13_lv_pmos w=1u l=0.13u
XAPr refp t5b apc vdd sg13_lv_pmos w=1u l=0.13u
XMcp0 cp0 pd vdd vdd sg13_lv_pmos w=2u l=4u m=1
XMcp1 cp1 pd vdd vdd sg13_lv_pmos w=2u l=4u m=2
XMcp2 cp2 pd vdd vdd sg13_lv_pmos w=2u l=4u m=4
XMcp3 cp3 pd vdd vdd sg13_lv_pmos w=2u l=4u m=8
XMcp4 cp4 pd vdd vdd sg13_lv_pmos w=2u l=4u m=16
XCPs0 cpc tb0 cp0 vdd sg13_lv_pmos w=0.3u l=0.13u
XCPl0 refp trim0 cp0 vdd sg13_lv_pmos w=0.3u l=0.13u
XCPs1 cpc tb1 cp1 vdd sg13_lv_pmos w=0.6u l=0.13u
XCPl1 refp trim1 cp1 vdd sg13_lv_pmos w=0.6u l=0.13u
XCPs2 cpc tb2 cp2 vdd sg13_lv_pmos w=1.2u l=0.13u
XCPl2 refp trim2 cp2 vdd sg13_lv_pmos w=1.2u l=0.13u
XCPs3 cpc tb3 cp3 vdd sg13_lv_pmos w=2.4u l=0.13u
XCPl3 refp trim3 cp3 vdd sg13_lv_pmos w=2.4u l=0.13u
XCPs4 cpc tb4 cp4 vdd sg13_lv_pmos w=4.8u l=0.13u
XCPl4 refp trim4 cp4 vdd sg13_lv_pmos w=4.8u l=0.13u
XCPg gp t5b cpc vdd sg13_lv_pmos w=1u l=0.13u
XCPr refp trim5 cpc vdd sg13_lv_pmos w=1u l=0.13u
* gn: an draws for t < 0, cn drives for t > 0
XMan0a an0 bias an0a vss sg13_lv_nmos w=1u l=16u
XMan0b an0a bias an0b vss sg13_lv_nmos w=1u l=16u
XMan0c an0b bias an0c vss sg13_lv_nmos w=1u l=16u
XMan0d an0c bias vss vss sg13_lv_nmos w=1u l=16u
XMan1a an1 bias an1a vss sg13_lv_nmos w=1u l=16u
XMan1b an1a bias vss vss sg13_lv_nmos w=1u l=16u
XMan2 an2 bias vss vss sg13_lv_nmos w=1u l=16u
XMan3 an3 bias vss vss sg13_lv_nmos w=1u l=16u m=2
XMan4 an4 bias vss vss sg13_lv_nmos w=1u l=16u m=4
XANs0 anc tb0 an0 vdd sg13_lv_pmos w=0.3u l=0.13u
XANl0 refn trim0 an0 vdd sg13_lv_pmos w=0.3u l=0.13u
XANs1 anc tb1 an1 vdd sg13_lv_pmos w=0.6u l=0.13u
XANl1 refn trim1 an1 vdd sg13_lv_pmos w=0.6u l=0.13u
XANs2 anc tb2 an2 vdd sg13_lv_pmos w=1.2u l=0.13u
XANl2 refn trim2 an2 vdd sg13_lv_pmos w=1.2u l=0.13u
XANs3 anc tb3 an3 vdd sg13_lv_pmos w=2.4u l=0.13u
XANl3 refn trim3 an3 vdd sg13_lv_pmos w=2.4u l=0.13u
XANs4 anc tb4 an4 vdd sg13_lv_pmos w=4.8u l=0.13u
XANl4 refn trim4 an4 vdd sg13_lv_pmos w=4.8u l=0.13u
XANg gn t5b anc vdd sg13_lv_pmos w=1u l=0.13u
XANr refn trim5 anc vdd sg13_lv_pmos w=1u l=0.13u
XMcn0 cn0 pd vdd vdd sg13_lv_pmos w=2u l=4u m=1
XMcn1 cn1 pd vdd vdd sg13_lv_pmos w=2u l=4u m=2
XMcn2 cn2 pd vdd vdd sg13_lv_pmos w=2u l=4u m=4
XMcn3 cn3 pd vdd vdd sg13_lv_pmos w=2u l=4u m=8
XMcn4 cn4 pd vdd vdd sg13_lv_pmos w=2u l=4u m=16
XCNs0 cnc tb0 cn0 vdd sg13_lv_pmos w=0.3u l=0.13u
XCNl0 refn trim0 cn0 vdd sg13_lv_pmos w=0.3u l=0.13u
XCNs1 cnc tb1 cn1 vdd sg13_lv_pmos w=0.6u l=0.13u
XCNl1 refn trim1 cn1 vdd sg13_lv_pmos w=0.6u l=0.13u
XCNs2 cnc tb2 cn2 vdd sg13_lv_pmos w=1.2u l=0.13u
XCNl2 refn trim2 cn2 vdd sg13_lv_pmos w=1.2u l=0.13u
XCNs3 cnc tb3 cn3 vdd sg13_lv_pmos w=2.4u l=0.13u
XCNl3 refn trim3 cn3 vdd sg13_lv_pmos w=2.4u l=0.13u
XCNs4 cnc tb4 cn4 vdd sg13_lv_pmos w=4.8u l=0.13u
XCNl4 refn trim4 cn4 vdd sg13_lv_pmos w=4.8u l=0.13u
XCNg gn trim5 cnc vdd sg13_lv_pmos w=1u l=0.13u
XCNr refn t5b cnc vdd sg13_lv_pmos w=1u l=0.13u
* PMOS gate line: a 4-stack unit into a unit diode
XMud pd bias pda vss sg13_lv_nmos w=1u l=16u
XMue pda bias pdb vss sg13_lv_nmos w=1u l=16u
XMuf pdb bias pdc vss sg13_lv_nmos w=1u l=16u
XMug pdc bias vss vss sg13_lv_nmos w=1u l=16u
XMpd pd pd vdd vdd sg13_lv_pmos w=2u l=4u
* trim inverters
XIs trim5 t5b vdd vss slicer_inv
XI0 trim0 tb0 vdd vss slicer_inv
XI1 trim1 tb1 vdd vss slicer_inv
XI2 trim2 tb2 vdd vss slicer_inv
XI3 trim3 tb3 vdd vss slicer_inv
XI4 trim4 tb4 vdd vss slicer_inv
* integrating nodes: ~8 fF each, what the capacitor trim left on da/db;
* without it noise 1.28 -> 1.66 mV rms and offset sigma 13.2 -> 15.4 mV (tt)
XCda da vss cap_cmim w=2.3u l=2.3u
XCdb db vss cap_cmim w=2.3u l=2.3u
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
