* afe -- analog front end of the lane: termination, CTLE, two gain stages and
* the temperature-shaped bias, with the wires between them.
*   padp/padn -> term (vcm from tbias) -> ctle (-6 dB DC, 6..8 dB peaking)
*   -> gain1 (2.0 mA, +1 dB) -> gain2 (2.5 mA, +1 dB) -> outp/outn -> the
*   signal inputs of the 13 slicers.
* Pad-to-output DC gain -4 dB (architecture, section 1).  All stages share one
* load drop (I/2 * R_L = 0.157 V at tt), so the stages chain DC-coupled at one
* common mode.  AFE output CM = vdd - drop (bench/decks/afe_op.sp with the
* ideal bias stand-in, tails x1.3 at 105 C and x0.8 at -40 C): 1.04 V (tt),
* 0.93 V (ss_hot), 1.14 V (ff_cold); with cells/tbias.sp
* (bench/decks/afe_tbias.sp): 1.04 V (tt), 0.95 V (ss_hot), 1.13 V (ff_cold).
* tbias shapes the DACs' icm current like the tails so that the DAC output CM
* follows this one.
* The cells are not included here: the netlist (or the bench) supplies term,
* ctle, gain and tbias.
* The slicers' input capacitance (13 inputs a side; the benches assume 15 fF
* each) belongs to the slicer bank; this subcircuit holds the bank's
* distribution wire only.
.subckt afe padp padn outp outn iref icm en vdd vss
Xterm padp padn vcm vss term
Xctle padp padn c1p c1n ictle vdd vss ctle
Xg1 c1p c1n g1p g1n ig1 vdd vss gain itail=2.0m
Xg2 g1p g1n outp outn ig2 vdd vss gain itail=2.5m
Xbias en vdd vss ictle ig1 ig2 iref icm vcm tbias
* wire: termination to the CTLE gates, 40 um of Metal3 (~0.2 fF/um) -> 8 fF
* a side (its ~4 ohm in series is left out)
Cwi1 padp vss 8f
Cwi2 padn vss 8f
* wire: CTLE outputs to gain1's gates, 100 um of Metal3 -> 20 fF a side
Cw11 c1p vss 20f
Cw12 c1n vss 20f
* wire: gain1 outputs to gain2's gates, 100 um of Metal3 -> 20 fF a side
Cw21 g1p vss 20f
Cw22 g1n vss 20f
* wire: gain2 outputs along the slicer bank (13 inputs at ~25 um pitch plus
* 75 um of feed), 400 um of Metal3 -> 80 fF a side
Cwo1 outp vss 80f
Cwo2 outn vss 80f
* wire: tbias current outputs to the three mirrors, 150 um of Metal2 each
* -> 30 fF (DC nets; they slow the start-up only)
Cwb1 ictle vss 30f
Cwb2 ig1 vss 30f
Cwb3 ig2 vss 30f
.ends afe
