* slicers: the slicer bank of the lane -- four clock buffers (one a phase) and
* 13 slicers.  Included by benches after the cells (cells/slicer.sp,
* cells/clkbuf.sp); this file includes nothing.
*
* Slicer index i (= sr<i>, trim ports t<i>_5..t<i>_0, in this order):
*   phase p = 0..3:  lo -> i = p,  mid -> i = 4 + p,  hi -> i = 8 + p
*   roaming (phase 0) -> i = 12
* References: hi  refp = hip,  refn = hin   (dac_outer, +T_hi):   v > T_hi
*             lo  refp = lon,  refn = lop   (second dac_outer, wired reversed,
*                                            -T_lo):            v > -T_lo
*             mid refp = midp, refn = midn  (dac_mid):          v > T_mid
*             roaming refp = roamp, refn = roamn (dac_roam)
* sr<i> = slicer outp (high: v above the slicer's threshold); the slicer's
* outn is internal (srn<i>).
*
* Floor plan behind the wire estimates: the 13 slicers in one row at 25 um
* pitch, grouped by phase (ph0: lo, mid, hi, roaming; ph1..ph3: lo, mid, hi),
* each phase's buffer at its group, the AFE's output and the DACs at the row's
* end.  Metal2/Metal3 at ~0.2 fF/um; resistance negligible at these lengths.
.subckt slicers inp inn ph0 ph1 ph2 ph3 hip hin midp midn lop lon roamp roamn
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0 t6_5 t6_4 t6_3 t6_2 t6_1 t6_0 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 t8_5 t8_4 t8_3 t8_2 t8_1 t8_0 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 t10_5 t10_4 t10_3 t10_2 t10_1 t10_0 t11_5 t11_4 t11_3 t11_2 t11_1 t11_0 t12_5 t12_4 t12_3 t12_2 t12_1 t12_0
+ sr0 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8 sr9 sr10 sr11 sr12 vdd vss
* --- input bus: 13 x 25 um along the row + 50 um feed = 375 um a side -> 75 fF
Cwinp inp vss 75f
Cwinn inn vss 75f
* --- reference wires: 4 slicers of one DAC spread over the row (phase groups
*     100 um apart) -> 350 um + 50 um feed = 400 um a side -> 80 fF; roaming:
*     50 um feed -> 10 fF
Cwhip hip vss 80f
Cwhin hin vss 80f
Cwmidp midp vss 80f
Cwmidn midn vss 80f
Cwlop lop vss 80f
Cwlon lon vss 80f
Cwroamp roamp vss 10f
Cwroamn roamn vss 10f
* --- clock: one buffer a phase, input from the bench phase ph<p>
XCB0 ph0 ck0 vdd vss clkbuf
XCB1 ph1 ck1 vdd vss clkbuf
XCB2 ph2 ck2 vdd vss clkbuf
XCB3 ph3 ck3 vdd vss clkbuf
*     clock net: across a phase group, 100 um -> 20 fF
Cwck0 ck0 vss 20f
Cwck1 ck1 vss 20f
Cwck2 ck2 vss 20f
Cwck3 ck3 vss 20f
*     phases 1..3 drive three slicers: a dummy clock load in place of the
*     fourth keeps their delay equal to phase 0's (skew)
XCD1 ck1 vdd vss slicers_clkdummy
XCD2 ck2 vdd vss slicers_clkdummy
XCD3 ck3 vdd vss slicers_clkdummy
* --- output wires: sr<i> to its retiming flop beside the row, 20 um -> 4 fF
*     (flop input included)
Cwsr0 sr0 vss 4f
Cwsr1 sr1 vss 4f
Cwsr2 sr2 vss 4f
Cwsr3 sr3 vss 4f
Cwsr4 sr4 vss 4f
Cwsr5 sr5 vss 4f
Cwsr6 sr6 vss 4f
Cwsr7 sr7 vss 4f
Cwsr8 sr8 vss 4f
Cwsr9 sr9 vss 4f
Cwsr10 sr10 vss 4f
Cwsr11 sr11 vss 4f
Cwsr12 sr12 vss 4f
* --- slicers: inp inn refp refn clk outp outn trim5..trim0 vdd vss
* phase 0
XS0 inp inn lon lop ck0 sr0 srn0 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 vdd vss slicer
XS4 inp inn midp midn ck0 sr4 srn4 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0 vdd vss slicer
XS8 inp inn hip hin ck0 sr8 srn8 t8_5 t8_4 t8_3 t8_2 t8_1 t8_0 vdd vss slicer
* phase 1
XS1 inp inn lon lop ck1 sr1 srn1 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 vdd vss slicer
XS5 inp inn midp midn ck1 sr5 srn5 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0 vdd vss slicer
XS9 inp inn hip hin ck1 sr9 srn9 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 vdd vss slicer
* phase 2
XS2 inp inn lon lop ck2 sr2 srn2 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 vdd vss slicer
XS6 inp inn midp midn ck2 sr6 srn6 t6_5 t6_4 t6_3 t6_2 t6_1 t6_0 vdd vss slicer
XS10 inp inn hip hin ck2 sr10 srn10 t10_5 t10_4 t10_3 t10_2 t10_1 t10_0 vdd vss slicer
* phase 3
XS3 inp inn lon lop ck3 sr3 srn3 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vdd vss slicer
XS7 inp inn midp midn ck3 sr7 srn7 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 vdd vss slicer
XS11 inp inn hip hin ck3 sr11 srn11 t11_5 t11_4 t11_3 t11_2 t11_1 t11_0 vdd vss slicer
* roaming, phase 0
XS12 inp inn roamp roamn ck0 sr12 srn12 t12_5 t12_4 t12_3 t12_2 t12_1 t12_0 vdd vss slicer
.ends slicers

* slicers_clkdummy: the clock-pin devices of one slicer (two 10 x 0.52 um
* tails, four 0.5 um reset PMOS), gates on clk, the rest on the rails. The
* slicer's kickback return (600 ohm to four MOS channels) is left out: with
* it here the skew to phase 0 grew from 0.12 to 0.57 ps (clkbuf_load, tt).
.subckt slicers_clkdummy clk vdd vss
XMdt1 vss clk vss vss sg13_lv_nmos w=10u l=0.52u ng=2
XMdt2 vss clk vss vss sg13_lv_nmos w=10u l=0.52u ng=2
XMdr1 vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMdr2 vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMdr3 vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMdr4 vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends slicers_clkdummy
