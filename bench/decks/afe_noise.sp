afe_noise -- AFE output noise and its pad-referred value (no slicer)
* The pads are driven from 100 ohm (2 x 50 ohm, far-end CM 0.95 V) with
* 200 fF of pad and ESD a side; the outputs carry the 13 slicer inputs (15 fF
* a side each; the slicers' own noise is not in this deck).  .noise runs
* without KLU.  tbias: the bench stand-in afe_bias_standin.sp (noiseless).
* The source resistors' noise is included (it is the channel's termination).
* Figures: afe_onoise_uv (output rms, 1 MHz..10 GHz), afe_gain312 (|v(out)/
* v(pad)| at 312.5 MHz), afe_pad_noise_uv = afe_onoise_uv / afe_gain312.
.include cells/term.sp
.include cells/ctle.sp
.include cells/gain.sp
.include lane/afe.sp
.include bench/decks/afe_bias_standin.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref iref 0 0.5
Vicm icm 0 0.5
Vsp sp 0 dc 0.95 ac 1
Vsn sn 0 dc 0.95
Rsp sp padp 50
Rsn sn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
Xafe padp padn outp outn iref icm en vdd 0 afe
Csp outp 0 195f
Csn outn 0 195f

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
