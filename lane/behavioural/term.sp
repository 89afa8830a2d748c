* behavioural term: ideal 2 x 50 ohm to the centre tap
.subckt term padp padn vcm vss
R1 padp vcm 50
R2 padn vcm 50
C1 vcm vss 10p
.ends term
