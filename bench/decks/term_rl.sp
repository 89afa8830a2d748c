term_rl -- termination: differential resistance and return loss to 1.25 GHz
* A: term alone with 200 fF a side.  B: the whole AFE input (term, pad, wire, CTLE gates).
* 100 ohm differential port; return loss = -20 log10 |(Zd - 100)/(Zd + 100)|.
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp
.include cells/tbias.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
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
Xafe padp padn outp outn iref vcmo en vdd 0 afe
Csp outp 0 248f
Csn outn 0 248f
* the same AFE input without the pad capacitance: the CTLE's own load
Vca csa 0 dc 0.95 ac 0.5
Vcb csb 0 dc 0.95 ac -0.5
Rca csa cpp 50
Rcb csb cpn 50
Xafe2 cpp cpn outp2 outn2 iref vcmo en vdd 0 afe
Csp2 outp2 0 248f
Csn2 outn2 0 248f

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
