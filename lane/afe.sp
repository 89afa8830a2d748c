* afe: termination, CTLE, two gain stages and their bias, with the wires between them.
.subckt afe padp padn outp outn iref vcmo en vdd vss
Xterm padp padn vcm vss term
Xctle padp padn c1p c1n ictle vdd vss ctle
* gain1: drop 0.28 V (tt) over its 0.90 V input CM, the step the pair's margin allows after the CTLE's shift;
* the low-frequency shelf in its degeneration
Xg1 c1p c1n g1p g1n ig1 vdd vss gain itail=2.0m rl=8.9u rs=4.9u rh=0.62u wp=48u rz=7.0u cz=72.4u ch=11u
* gain2: 40 um pair for the level plan's gain (gain1's source capacitor keeps its bandwidth on these gates);
* tbias's vcmo replicates this stage; no shelf (its sources g2sp, g2sn go nowhere else)
Xg2 g1p g1n outp outn ig2 g2sp g2sn vdd vss gain_core itail=2.5m rl=8.6u rs=2.35u rh=0.62u wp=40u
Xbias en vdd vss ictle ig1 ig2 iref vcm vcmo tbias
* wire: pad to the termination legs and on to the CTLE gates, 70 um of Metal3/Metal5 at
* ~0.2 fF/um a side (its ~4 ohm in series is left out)
Cwi1 padp vss 14f
Cwi2 padn vss 14f
* wire: termination centre tap to the tbias vcm output, 40 um of Metal3 -> 8 fF
Cwv vcm vss 8f
* wire: CTLE outputs to gain1's gates, 100 um of Metal3 -> 20 fF a side
Cw11 c1p vss 20f
Cw12 c1n vss 20f
* wire: gain1's loads to its drains and on to gain2's gates, 130 um of Metal3 a side
* (gain2's outputs are the slicer bank's bus)
Cw21 g1p vss 26f
Cw22 g1n vss 26f
* wire: tbias outputs, Metal3 at ~0.2 fF/um: 250 um to the CTLE, 300 um to gain1, 400 um to
* gain2, 400 um on to the four DACs (iref, vcmo)
Cwb1 ictle vss 50f
Cwb2 ig1 vss 60f
Cwb3 ig2 vss 80f
Cwb4 iref vss 80f
Cwb5 vcmo vss 80f
.ends afe
