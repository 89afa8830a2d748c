* Test input of tests/test_lane_script.py (not a product file): the behavioural
* AFE with 6 dB more gain after the second stage, so that L3 + ISI at the
* slicer inputs exceeds the 300 mV of the level plan and `blocks` must stop.
.subckt afe padp padn outp outn iref icm en vdd vss
Xt padp padn vcm vss term
Xc padp padn c1p c1n ictle vdd vss ctle
Xg1 c1p c1n g1p g1n ig1 vdd vss gain
Xg2 g1p g1n g2p g2n ig2 vdd vss gain
Bp outp vss V = (V(g2p)+V(g2n))/2 + (V(g2p)-V(g2n))
Bn outn vss V = (V(g2p)+V(g2n))/2 - (V(g2p)-V(g2n))
Xb en vdd vss ictle ig1 ig2 iref icm vcm tbias
.ends afe
