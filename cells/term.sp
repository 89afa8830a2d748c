* term: 100 ohm differential termination with its centre tap at vcm.
.subckt term padp padn vcm vss
* legs: 50 ohm = 2 x 3.5 ohm heads + 43 ohm body; 10 um wide keeps the heads small, so the
* corners follow the sheet's +-10 % (91 / 100 / 109 ohm); 0.03 mA/um at 0.6 mA (limit 1.2)
XRp padp vcm vss rppd w=10u l=1.655u b=0
XRn padn vcm vss rppd w=10u l=1.655u b=0
* centre-tap decoupling
XCt vcm vss cap_cmim w=40u l=40u                   ; 2.4 pF: 66 ohm at 1 GHz, above the vcm driver's bandwidth
.ends term
