afe_noise -- AFE output noise and its pad-referred value (no slicer)
* Pads from 2 x 50 ohm at far-end CM 0.95 V with 200 fF a side; output load 248 fF a side.
* Run .noise without KLU; the source resistors' noise is the channel's termination.
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp
.include cells/tbias.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
Vsp sp 0 dc 0.95 ac 1
Vsn sn 0 dc 0.95
Rsp sp padp 50
Rsn sn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
Xafe padp padn outp outn iref vcmo en vdd 0 afe
Csp outp 0 248f
Csn outn 0 248f

.control
set noaskquit
op
ac lin 1 312.5e6 312.5e6
let afe_gain312 = abs((v(outp) - v(outn))/(v(padp) - v(padn)))
print afe_gain312
noise v(outp,outn) Vsp dec 50 1e6 10e9
setplot noise2
let afe_onoise_uv = 1e6*onoise_total
print afe_onoise_uv
let afe_pad_noise_uv = afe_onoise_uv/ac1.afe_gain312
print afe_pad_noise_uv
.endc
.end
