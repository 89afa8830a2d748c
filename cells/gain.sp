* gain -- source-degenerated CML gain stage (two in the AFE: gain1 2.0 mA,
* gain2 2.5 mA).  One subcircuit, sized per 0.5 mA of tail current: the
* parameter itail (total tail current) sets n = itail / 0.5 mA, and every
* device and resistor is n parallel copies of one unit, so current density,
* gm/ID, gain and load drop are the same for both instances:
*   gain1 itail=2.0m (n = 4), gain2 itail=2.5m (n = 5).
* Holds its own bias mirror: tbias pushes 25 uA (tt, 25 C) into ibias.
*
* Budget (architecture, section 2): +1 dB each set by R_L/R_s; gm*R_s >= 3;
* equal I*R_L (input CM = output CM); bandwidth >= 1.5 GHz on its real load;
* <= 1% compression at the real peak (<= 300 mV diff) at ss_hot.
*
* Headroom and gain ladder: the load drop is the CTLE's, 0.157 V at tt
* (R_L = 627 ohm / n, I/2 = n x 0.25 mA), so input CM = output CM =
* vdd - drop = 1.04 V (tt), 0.93 V (ss_hot), 1.14 V (ff_cold) (afe_op.sp).
* With R_L * I/2 fixed at the drop, the gain fixes the degeneration:
*   gm*R_L = (gm/ID) * drop,  A = gm R_L / (1 + gm Rs/2) = 1.12
*   -> gm*Rs/2 = (gm/ID) * 0.157 / 1.12 - 1 (less with body effect),
* so gm*Rs >= 3 (Rs the whole resistor between the sources) needs gm/ID >= 20
* and a wide pair whose input capacitance takes gain1's bandwidth below
* 1.5 GHz (at 100 um a unit: gm*Rs ~2.4, 1.08 GHz).  Bandwidth is kept:
* 60 um a unit, gm*Rs = 1.9 (gm 16.2 mS x Rs 117 ohm, gain1, tt).
* Compression: the pair steers at most 2 * drop differentially, 0.42 V at
* ss_hot; the 300 mV peak uses 72% of it and the stage compresses 4.8% at
* ss_hot, 9.9% at tt, 19% at ff_cold (afe_comp.sp).  No sizing of the pair
* reaches 1% at this drop (design scan, L 0.13..0.5, gm/ID 12..20: best
* 3.8%); it needs ~0.35 V of drop at ss_hot.  See the report.
.subckt gain inp inn outp outn ibias vdd vss itail=2m
.param n = {itail/0.5m}
* bias mirror as in ctle: XMd 25 uA in 2 x 5 um fingers, L 1 um (2.5 uA/um,
* gm/ID 13.4, tt)
XMd ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
* tails: 18 fingers of 5 um per unit (x9 the diode per unit); at the tails'
* VDS (~0.58 V, input CM 1.04 V) a finger carries 13.9 uA -> 0.25 mA a side
* per unit (tt, afe_op.sp: 2.00 / 2.50 mA); VDS(sat) 0.15 V
XMt1 sp ibias vss vss sg13_lv_nmos w={n*90u} l=1u ng={n*18}
XMt2 sn ibias vss vss sg13_lv_nmos w={n*90u} l=1u ng={n*18}
* input pair: 60 um per unit at 0.25 mA = 4.2 uA/um, gm/ID 16 at L 0.2 (table
* 16.3, tt), fT 7.6 GHz in circuit.  L 0.2 over 0.13: 4.8% against 5.4%
* compression at the 300 mV peak (ss_hot, design scan); 60 um a unit keeps
* gain1's bandwidth at 1.7 GHz with gain2's gates as its load.
XM1 outn inp sp vss sg13_lv_nmos w={n*60u} l=0.2u ng={n*12}
XM2 outp inn sn vss sg13_lv_nmos w={n*60u} l=0.2u ng={n*12}
* degeneration: n parallel rppd strips 2 um x 3.36 um (469 ohm each) ->
* Rs = 469/n ohm (117 ohm gain1, 94 ohm gain2); length trimmed for +1.0 dB
XRs sp sn vss rppd w=2u l=3.36u b=0 m={n}
* loads: n parallel 627 ohm strips (2 um x 4.58 um), the CTLE's unit ->
* R_L = 627/n ohm (157 ohm gain1, 125 ohm gain2), drop 0.157 V at tt;
* 0.125 mA/um (rppd limit 1.2 mA/um)
XR1 vdd outn vss rppd w=2u l=4.58u b=0 m={n}
XR2 vdd outp vss rppd w=2u l=4.58u b=0 m={n}
* wire: sources to Rs/tails, 30 um of Metal2 at ~0.2 fF/um -> 6 fF a side
Cws1 sp vss 6f
Cws2 sn vss 6f
* wire: loads to drains, 30 um of Metal3 -> 6 fF a side
Cwo1 outp vss 6f
Cwo2 outn vss 6f
.ends gain
