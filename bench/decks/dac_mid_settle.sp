dac_mid settling of code changes to 0.5 LSB (2 mV)
* Bench sources (the architecture, section 2: iref flat, icm shaped):
*   iref = 0.5*vdd / R_ref, R_ref = 60 rppd segments (w 1 um l 3.62 um, the DAC load
*   segment) at the deck's temperature -> 10 uA at tt 25 C.
*   icm = 10 uA * (1 + 0.003/K * (T - 25 C)).
* Loads: four slicer ref pins a side, 4 x 15 fF (the upper end of the 10..15 fF estimate).
.include cells/dac_mid.sp

Vdd vdd 0 {vdd}

.subckt rseg10 a b
XR1 a n1 0 rppd w=1u l=3.62u b=0
XR2 n1 n2 0 rppd w=1u l=3.62u b=0
XR3 n2 n3 0 rppd w=1u l=3.62u b=0
XR4 n3 n4 0 rppd w=1u l=3.62u b=0
XR5 n4 n5 0 rppd w=1u l=3.62u b=0
XR6 n5 n6 0 rppd w=1u l=3.62u b=0
XR7 n6 n7 0 rppd w=1u l=3.62u b=0
XR8 n7 n8 0 rppd w=1u l=3.62u b=0
XR9 n8 n9 0 rppd w=1u l=3.62u b=0
XR10 n9 b 0 rppd w=1u l=3.62u b=0
.ends rseg10
Vhalf rh 0 {0.5*vdd}
Xref1 rh q1 rseg10
Xref2 q1 q2 rseg10
Xref3 q2 q3 rseg10
Xref4 q3 q4 rseg10
Xref5 q4 q5 rseg10
Xref6 q5 qe rseg10
Vref qe 0 0
Firef 0 iref Vref 1
Bicm 0 icm I = 10u*(1 + 0.003*(temper - 25))

* code sequence, 30 ps edges: 15 -> 16 at 1 ns (major carry, 1 LSB), -> 0 at 21 ns,
* -> 31 at 41 ns (full scale up), -> 15 at 61 ns (half-scale step); each window 20 ns;
* peak_err_carry: largest |error| after the carry step (the step itself is 1 LSB)
.param tr=30p
Vc4 code4 0 PWL(0 0 1n 0 {1n+tr} {vdd} 21n {vdd} {21n+tr} 0 41n 0 {41n+tr} {vdd} 61n {vdd} {61n+tr} 0)
Vc3 code3 0 PWL(0 {vdd} 1n {vdd} {1n+tr} 0 41n 0 {41n+tr} {vdd})
Vc2 code2 0 PWL(0 {vdd} 1n {vdd} {1n+tr} 0 41n 0 {41n+tr} {vdd})
Vc1 code1 0 PWL(0 {vdd} 1n {vdd} {1n+tr} 0 41n 0 {41n+tr} {vdd})
Vc0 code0 0 PWL(0 {vdd} 1n {vdd} {1n+tr} 0 41n 0 {41n+tr} {vdd})
Vzero zero 0 0

XD code4 code3 code2 code1 code0 zero vdd 0 iref icm outp outn dac_mid
Clp outp 0 60f
Cln outn 0 60f

.control
tran 5p 81n
let vd = v(outp) - v(outn)
* error against each window's end value
meas tran vf1 find vd at=20.9n
meas tran vf2 find vd at=40.9n
meas tran vf3 find vd at=60.9n
meas tran vf4 find vd at=80.9n
let e1 = abs(vd - vf1)
let e2 = abs(vd - vf2)
let e3 = abs(vd - vf3)
let e4 = abs(vd - vf4)
meas tran ts1 when e1=0.002 fall=last from=1n to=20.9n
meas tran ts2 when e2=0.002 fall=last from=21n to=40.9n
meas tran ts3 when e3=0.002 fall=last from=41n to=60.9n
meas tran ts4 when e4=0.002 fall=last from=61n to=80.9n
meas tran peak1 max e1 from=1n to=20.9n
let t_carry_ns = (ts1 - 1n)*1e9
let t_fs_down_ns = (ts2 - 21n)*1e9
let t_fs_up_ns = (ts3 - 41n)*1e9
let t_halfstep_ns = (ts4 - 61n)*1e9
let peak_err_carry_mv = peak1*1000
let step_carry_mv = (vf1 - vf4)*1000
print t_carry_ns t_fs_down_ns t_fs_up_ns t_halfstep_ns peak_err_carry_mv step_carry_mv
.endc
.end
