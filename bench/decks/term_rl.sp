term_rl -- termination: differential resistance and return loss to 1.25 GHz
* Circuit A: term alone with the 200 fF of pad and ESD a side (the budget's
* case).  Circuit B: the whole AFE input (term, pad, wire, CTLE gates biased
* by the bench stand-in afe_bias_standin.sp).  Each is driven by a 100 ohm
* differential port (2 x 50 ohm, +-0.5 V AC); Zd = v(diff)/i(diff),
* Sdd11 = (Zd - 100)/(Zd + 100), return loss = -20 log10 |Sdd11|.
* Figures: term_rdiff_ohm (DC differential resistance), term_rl_min_db
* (least return loss over 10 MHz..1.25 GHz, circuit A), term_rl_1g25_db,
* afe_rl_min_db and afe_rl_1g25_db (circuit B), afe_cin_ff (differential
* input capacitance of the CTLE and wire beyond the pad, at 625 MHz, per side).
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp
.include bench/decks/afe_bias_standin.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
Vicm icm 0 0.5
* A: term + pads, centre tap held at 0.95 V by an ideal source
Vta sa 0 dc 0 ac 0.5
Vtb sb 0 dc 0 ac -0.5
Rta sa ta 50
Rtb sb tb 50
Cta ta 0 200f
Ctb tb 0 200f
Vtc tc 0 0.95
Xt ta tb tc 0 term
* B: the AFE input
Vba bsa 0 dc 0.95 ac 0.5
Vbb bsb 0 dc 0.95 ac -0.5
Rba bsa padp 50
Rbb bsb padn 50
Cba padp 0 200f
Cbb padn 0 200f
Xafe padp padn outp outn iref icm en vdd 0 afe
Csp outp 0 195f
Csn outn 0 195f
* the same AFE input without the pad capacitance: the CTLE's own load
Vca csa 0 dc 0.95 ac 0.5
Vcb csb 0 dc 0.95 ac -0.5
Rca csa cpp 50
Rcb csb cpn 50
Xafe2 cpp cpn outp2 outn2 iref icm en vdd 0 afe
Csp2 outp2 0 195f
Csn2 outn2 0 195f

.control
set noaskquit
op
* differential resistance: the AC impedance at 1 MHz (the op has no drive)
ac dec 100 1e6 1.25e9
let za = (v(ta) - v(tb))/(-(i(vta) - i(vtb))/2)
let sa11 = (za - 100)/(za + 100)
let rla = -db(sa11)
let zb = (v(padp) - v(padn))/(-(i(vba) - i(vbb))/2)
let sb11 = (zb - 100)/(zb + 100)
let rlb = -db(sb11)
let term_rdiff_ohm = real(za[0])
let f = real(frequency)
let inband = f ge 10e6
let term_rl_min_db = vecmin(real(rla)*inband + 1000*(1 - inband))
let afe_rl_min_db = vecmin(real(rlb)*inband + 1000*(1 - inband))
let n = length(f) - 1
let term_rl_1g25_db = real(rla[n])
let afe_rl_1g25_db = real(rlb[n])
* input admittance of CTLE + term + wire without the pad cap, at 625 MHz
let yc = (-(i(vca) - i(vcb))/2)/(v(cpp) - v(cpn))
let yci = imag(yc)
meas ac yim625 find yci at=625e6
let afe_cin_ff = 2*yim625/(2*pi*625e6)*1e15
print term_rdiff_ohm
print term_rl_min_db
print term_rl_1g25_db
print afe_rl_min_db
print afe_rl_1g25_db
print afe_cin_ff
.endc
.end
