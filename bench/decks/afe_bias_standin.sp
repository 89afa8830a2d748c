* afe_bias_standin -- included by the afe_, ctle_ and gain_ decks, not a deck
* of its own.  Bench stand-in for cells/tbias.sp with the same ports: ideal
* current outputs and an ideal vcm source, until the tbias cell exists
* (afe_tbias.sp runs the real one).
* Tails' law against 25 C: I(T)/I(25) = 1 + law_a (T-25) + law_b (T-25)^2,
* giving x1.3 at 105 C and x0.8 at -40 C (the assumed law until tbias states
* its own); ibias0 = 25 uA at 25 C at every process corner.
* iref (flat, 40 uA) and icm (shaped, 40 uA) go to the DACs' pins.
.param law_a = 3.3787e-3 law_b = 4.642e-6 ibias0 = 25u vcm0 = 0.95
.subckt tbias en vdd vss ictle ig1 ig2 iref icm vcm
Bct vdd ictle I = ibias0*(1 + law_a*(temper-25) + law_b*(temper-25)^2)*(v(en,vss) > 0.6)
Bg1 vdd ig1   I = ibias0*(1 + law_a*(temper-25) + law_b*(temper-25)^2)*(v(en,vss) > 0.6)
Bg2 vdd ig2   I = ibias0*(1 + law_a*(temper-25) + law_b*(temper-25)^2)*(v(en,vss) > 0.6)
Bref vdd iref I = 40u*(v(en,vss) > 0.6)
Bicm vdd icm  I = 40u*(1 + law_a*(temper-25) + law_b*(temper-25)^2)*(v(en,vss) > 0.6)
Vcm vcm vss {vcm0}
.ends tbias
