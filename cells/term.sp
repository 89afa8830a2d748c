* term -- on-die 100 ohm differential termination of the lane input.
* Two 50 ohm rppd legs from each pad to a centre tap that is the port vcm
* (driven by tbias to the CTLE input common mode, 0.95 V), and a cap_cmim
* from the centre tap to vss that holds the tap at AC ground.
* Budget (architecture, section 2): 88..113 ohm differential over corners;
* return loss >= 10 dB to 1.25 GHz with the 200 fF of pad and ESD.
* rppd (kit): 260 ohm/sq typ (234 bcs, 286 wcs), tc1 170 ppm/K, head
* resistance 35 ohm*um at each end.  A 10 um wide leg makes each head 3.5 ohm
* and keeps the corner spread near the sheet's +-10%:
*   tt 100 ohm, ss_hot (wcs, 105 C) ~109 ohm, ff_cold (bcs, -40 C) ~91 ohm
* (bench/decks/term_rl.sp measures them).
* Current: the far end's common mode (0.92..0.98 V through 25 ohm) moves at
* most 0.6 mA into vcm, 0.3 mA a leg = 0.03 mA/um (rppd limit 1.2 mA/um).
.subckt term padp padn vcm vss
* legs: 50 ohm = 2 x 3.5 ohm heads + 43 ohm body = 260 ohm/sq * 1.655 um / 10.006 um
XRp padp vcm vss rppd w=10u l=1.655u b=0
XRn padn vcm vss rppd w=10u l=1.655u b=0
* centre-tap decoupling: 40 um x 40 um cap_cmim = 2.4 pF (1.5 fF/um^2):
* 66 ohm at 1 GHz, so common-mode pickup above the tbias vcm driver's
* bandwidth stays off the tap
XCt vcm vss cap_cmim w=40u l=40u
* wire: 30 um of Metal5 pad-to-leg per side at ~0.2 fF/um -> 6 fF
Cwp padp vss 6f
Cwn padn vss 6f
* wire: 40 um of Metal3 from the centre tap to the tbias vcm output -> 8 fF
Cwt vcm vss 8f
.ends term
