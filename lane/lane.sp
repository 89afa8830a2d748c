* lilpamrx lane: termination, AFE with its bias, four threshold DACs and the
* slicer bank with its clock buffers, from the pads to the 13 SR outputs.
* A level above the cells (never listed as a cell): benches `.include` it.
*
* Ports
*   padp padn           receiver pads (the channel's far end, 200 fF each inside the channel model)
*   ph0..ph3            bench clock phases, 312.5 MHz, ph<p> rising p*800 ps (+ PHASE*25 ps)
*   en                  bias enable
*   hi4..hi0            outer-high threshold code (dac_outer, +T_hi = code*8 mV)
*   lo4..lo0            outer-low threshold code (dac_outer wired reversed: -T_lo = -code*8 mV)
*   mid4..mid0          middle threshold code ((code-15.5)*4 mV)
*   roam5..roam0        roaming threshold code ((code-31.5)*10 mV)
*   zero                all four DACs to zero (offset calibration)
*   t<i>_5..t<i>_0      trim of slicer i (sign, magnitude), i as the SR outputs
*   sr0..sr12           SR outputs: lo of phase p at sr<p>, mid at sr<4+p>, hi at sr<8+p>, roaming (ph0) at sr12
*   vddl vss            supply (not named vdd: ngspice 45 renames a node that shares its name
*                       with a .param, such as the header's vdd, on an instance line of more
*                       than 100 nodes, and the slicer bank's line has 107)
.subckt lane padp padn ph0 ph1 ph2 ph3 en
+ hi4 hi3 hi2 hi1 hi0 lo4 lo3 lo2 lo1 lo0 mid4 mid3 mid2 mid1 mid0
+ roam5 roam4 roam3 roam2 roam1 roam0 zero
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ t4_5 t4_4 t4_3 t4_2 t4_1 t4_0 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0
+ t6_5 t6_4 t6_3 t6_2 t6_1 t6_0 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0
+ t8_5 t8_4 t8_3 t8_2 t8_1 t8_0 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0
+ t10_5 t10_4 t10_3 t10_2 t10_1 t10_0 t11_5 t11_4 t11_3 t11_2 t11_1 t11_0
+ t12_5 t12_4 t12_3 t12_2 t12_1 t12_0
+ sr0 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8 sr9 sr10 sr11 sr12
+ vddl vss
* AFE: term, ctle, two gain stages and the temperature-shaped bias
Xafe padp padn ainp ainn iref vcmo en vddl vss afe
* threshold DACs: one bias line from the flat iref (dacbias), output CM held at the AFE's vcmo
Xdbias iref vss dacbias
Xdhi hi4 hi3 hi2 hi1 hi0 zero vddl vss iref vcmo hip hin dac_outer
Xdlo lo4 lo3 lo2 lo1 lo0 zero vddl vss iref vcmo lop lon dac_outer
Xdmid mid4 mid3 mid2 mid1 mid0 zero vddl vss iref vcmo midp midn dac_mid
Xdroam roam5 roam4 roam3 roam2 roam1 roam0 zero vddl vss iref vcmo roamp roamn dac_roam
* slicer bank: four clock buffers, 13 StrongARM slicers with SR latches; trims
* biased from the DACs' line
Xsl ainp ainn ph0 ph1 ph2 ph3 hip hin midp midn lop lon roamp roamn
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ t4_5 t4_4 t4_3 t4_2 t4_1 t4_0 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0
+ t6_5 t6_4 t6_3 t6_2 t6_1 t6_0 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0
+ t8_5 t8_4 t8_3 t8_2 t8_1 t8_0 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0
+ t10_5 t10_4 t10_3 t10_2 t10_1 t10_0 t11_5 t11_4 t11_3 t11_2 t11_1 t11_0
+ t12_5 t12_4 t12_3 t12_2 t12_1 t12_0
+ sr0 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8 sr9 sr10 sr11 sr12
+ iref vddl vss slicers
.ends lane
