* tbias: temperature-shaped bias for the AFE tails, flat DAC reference, CTLE input common mode.
*
* Technique: the gain control over temperature of the dissertation "Monolithically integrated
* receiver circuit in 0.35 um CMOS for optical transmission systems with data rates up to
* 1.25 Gbit/s" (TU Berlin 2004), section 4.2.2: a sensor of two MOS diodes, one in strong and
* one in weak inversion (its Fig. 4.21), an amplifier that adapts their difference, and a
* current control that adds to or subtracts from a reference current. Changes from the source
* and their reasons: doc/tbias-record.md.
*
* Ports (the analog interfaces):
*   en     digital enable, 0 / vdd; low turns every branch off (vcm is then undriven, high-Z)
*   ictle, ig1, ig2  shaped tail references, 25 uA each at tt 25 C, pushed OUT of tbias into the
*          cells' diode-connected NMOS (ibias pins)
*   icm    shaped like the tails, 40 uA at tt 25 C, into the four DACs' icm pins tied together
*   iref   flat reference, 40 uA = 4 x (V_R / R_R), into the four DACs' iref diodes
*   vcm    CTLE input common mode, 0.95 V, drives the termination centre tap, sources or sinks
*          up to 0.6 mA
*
* Law of the shaped outputs (one unit = the current of XMT):
*   I_u(T) = (U_FIX - U_VAR(T)) / R_T  -  (vdd - U_FIX) / R_F
*   U_FIX: strong-inversion diode XNs at its zero-temperature-coefficient density (flat);
*   U_VAR: weak-inversion diode XNw, falls about 0.8 mV/K; the difference rises about
*   0.26 %/K of itself (a near-PTAT voltage whose threshold voltages cancel).
*   The slope of I_u is set by the ratio R_T / R_F alone; the level by their common scale.
*   With p = I_T(25 C) / I_u(25 C) the law is I_u(T)/I_u(25) = p * dV(T)/dV(25) - (p - 1):
*   p = 1 (XRF open) gives 0.85 / 1.19 at -40 / 105 C; p = 1.47 (as built, tt) 0.78 / 1.29.
*   R_F to the supply subtracts (steeper); the same R_F from xt to vss adds U_FIX/R_F (flatter).
*   Design rule: R_T = dV25 / (p * I_u25), R_F = (vdd - U_FIX) / ((p - 1) * I_u25).
*
* Device rule: every mirror is built from one unit (PMOS 2/1 at 5 uA, NMOS 2/2 fingers);
* single fingers wider than about 10 um take another model bin in the kit (a design-time
* operating-point check: a 25 um PMOS finger has Vth 0.415 V against 0.354 V for 5 um at L 1),
* so wide devices use ng.
*
.subckt tbias en vdd vss ictle ig1 ig2 iref icm vcm

* ---------------------------------------------------------------- enable
XMe1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; inverter, minimum size: static control only
XMe2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u    ; (inverter)
XMsw vb enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; switched supply for R_b, the V_R divider and R_F:
*                                                  ; 12 uA, 6 mV drop at tt (moves V_R by 0.5 %, the same at every temperature)

* ---------------------------------------------------------------- OTA tail bias (resistor, not self-biased: no start-up loop)
XRb vb nb vss rppd w=0.5u l=360u b=0               ; (1.19 - 0.36) V / 187 kohm = 4.6 uA at tt (3.7 ss_hot, 5.6 ff_cold)
XMnb nb nb vss vss sg13_lv_nmos w=2u l=1u          ; diode, 2 uA/um at L 1: gm/ID 14.5 (tt); tails copy it 1:1
XMnbo nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u   ; en low: tail gates to vss

* ---------------------------------------------------------------- flat reference: I_R = V_R / R_R
XRd1 vb vr vss rppd w=0.5u l=277.9u b=0            ; V_R = vdd * 95.5k / 240k = 0.478 V at tt (ratio of rppd: flat)
XRd2 vr vss vss rppd w=0.5u l=183.7u b=0           ; 95.5 kohm, divider 5 uA
* OTA_R: inA = feedback (non-inverting), inB = V_R
XMr1 r1d vrn rt vss sg13_lv_nmos w=8u l=1u ng=2    ; 0.25 uA/um at L 1: gm/ID 25 (tt), weak inversion for headroom at 0.45..0.52 V CM
XMr2 o1 vr rt vss sg13_lv_nmos w=8u l=1u ng=2
XMr3 r1d r1d vdd vdd sg13_lv_pmos w=0.8u l=1u      ; 2 uA in 0.8 um = 2.5 uA/um, the density of the 2/1 units:
XMr4 o1 r1d vdd vdd sg13_lv_pmos w=0.8u l=1u       ; the output rests at a unit's gate voltage -> no systematic offset
XMr5 rt nb vss vss sg13_lv_nmos w=2u l=1u          ; tail 4 uA
XMR vrn o1 vdd vdd sg13_lv_pmos w=2u l=1u m=2      ; 2 units: 10 uA; unit 2/1 at 2.5 uA/um: gm/ID 8.0, gm/gds 124 (tt)
XRR vrn vss vss rppd w=1u l=183.8u b=0             ; R_R = 47.8 kohm: 0.478 V / 47.8k = 10 uA
XCo1 o1 vdd cap_cmim w=20u l=20u                   ; 0.6 pF: dominant pole of the loop, holds the gate to vdd
XMo1u o1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; en low: reference gate to vdd (all flat sources off)

* iref: 8 units = 4 x I_R = 40 uA
XMiref iref o1 vdd vdd sg13_lv_pmos w=2u l=1u m=8

* ---------------------------------------------------------------- sensor (the source's Fig. 4.21)
XMs ufix o1 vdd vdd sg13_lv_pmos w=2u l=1u m=2     ; 10 uA from the flat reference
XNs ufix ufix vss vss sg13_lv_nmos w=2u l=2u       ; U_FIX: strong inversion, 5 uA/um at L 2 is its zero-TC point
*                                                  ; (tbias_sensor, -40..105 C: moves 0.4 mV at tt, 7.9 at ss_hot, 6.6 at ff_cold)
XNw wv wv vss vss sg13_lv_nmos w=50u l=2u ng=25    ; U_VAR: weak inversion, 25 fingers of 2/2 (the same finger as XNs,
*                                                  ; so the threshold voltages cancel in U_FIX - U_VAR); 0.15 uA/um

* ---------------------------------------------------------------- amplifier (voltage adaptation) and current control
* OTA_T holds xt at U_FIX, so R_T carries (U_FIX - U_VAR)/R_T; R_F takes (vdd - U_FIX)/R_F off
* the reference branch XMT; XMT's gate o2 is the shaped gate.
XMt1 t1d xt tt vss sg13_lv_nmos w=8u l=1u ng=2     ; as OTA_R
XMt2 o2 ufix tt vss sg13_lv_nmos w=8u l=1u ng=2
XMt3 t1d t1d vdd vdd sg13_lv_pmos w=0.8u l=1u
XMt4 o2 t1d vdd vdd sg13_lv_pmos w=0.8u l=1u
XMt5 tt nb vss vss sg13_lv_nmos w=2u l=1u
XMT xt o2 vdd vdd sg13_lv_pmos w=2u l=1u           ; one unit: I_u = 5 uA at tt 25 C
XRT xt wv vss rppd w=0.5u l=64.8u b=0              ; R_T = 33.7 kohm: 0.244 V / 33.7k = 7.4 uA = p * I_u, p = 1.47
XRF vb xt vss rppd w=0.5u l=600u b=0               ; R_F = 312 kohm: 0.72 V / 312k = 2.4 uA subtracted
XCo2 o2 vdd cap_cmim w=20u l=20u                   ; 0.6 pF, as XCo1
XMo2u o2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; en low: shaped gate to vdd

* shaped outputs: ictle, ig1, ig2 = 5 units (25 uA); icm = 8 units (40 uA)
XMctle ictle o2 vdd vdd sg13_lv_pmos w=2u l=1u m=5
XMg1 ig1 o2 vdd vdd sg13_lv_pmos w=2u l=1u m=5
XMg2 ig2 o2 vdd vdd sg13_lv_pmos w=2u l=1u m=5
XMcm icm o2 vdd vdd sg13_lv_pmos w=2u l=1u m=8

* ---------------------------------------------------------------- vcm = U_FIX + k * vdd, buffered
* U_FIX (XNs at its zero-TC density) rises ~27 mV at ss and falls ~23 mV at ff; k * vdd falls
* 5 % at ss (1.14 V) and rises 5 % at ff (1.26 V): with k ~ 0.4 the two cancel at the three
* locked corners, and both are flat over temperature. The OTA holds vcm/2 at the tap vsum between
* U_FIX and V_R (both ~0.48 V, so the tap draws < 0.3 uA); with the source impedances of ufix
* (~12 kohm) and vr (~58 kohm) the weights are 0.47 U_FIX + 0.53 V_R, so vcm = 0.94 U_FIX + 1.06 V_R:
* tbias_dc: 0.947..0.956 V unloaded over -40..105 C at the three corners.
XRs1 ufix vsum vss rppd w=0.5u l=455.8u b=0        ; 237 kohm
XRs2 vr vsum vss rppd w=0.5u l=313.5u b=0          ; 163 kohm
XRv1 vcm vfb vss rppd w=0.5u l=384.6u b=0          ; vcm / 2, 200 kohm each (2.4 uA)
XRv2 vfb vss vss rppd w=0.5u l=384.6u b=0
* OTA_V: PMOS input at 0.475 V CM (an NMOS-input OTA at 0.95 V cannot pull the follower's gate to 0.5 V)
XMv5 vtl o1 vdd vdd sg13_lv_pmos w=2u l=1u         ; tail: one unit, 5 uA (VSD 0.22 V at ss_hot: at the edge of saturation)
XMv1 v1d vsum vtl vtl sg13_lv_pmos w=8u l=1u ng=2   ; 0.31 uA/um: gm/ID ~ 20 (tt); bulk at the tail (own well)
XMv2 gf vfb vtl vtl sg13_lv_pmos w=8u l=1u ng=2
XMv3 v1d v1d vss vss sg13_lv_nmos w=0.5u l=4u       ; mirror load, L 4 for gain: offset within 2 mV while gf moves
*                                                  ; 0.1..0.2 V over temperature (at L 1 it was 6.6 mV)
XMv4 gf v1d vss vss sg13_lv_nmos w=0.5u l=4u
XCgf gf vss cap_cmim w=26u l=26u                   ; 1 pF: dominant pole of the vcm loop (25 Mrad/s with 50 uS)
XMgfd gf enb vss vss sg13_lv_nmos w=0.3u l=0.13u   ; en low: follower gate to vss (its drain is cut by XMfs)
* output, class AB: a PMOS follower XMF sinks any current; the source XMtop is set by the follower's
* own current: I_top = N * (I_b0 - k * I_F) with N = 100, k = 1/16, so I_F = (N*I_b0 - I_load)/(1 + N*k).
* No load: I_F = 1 mA / 7.25 = 0.13 mA; sourcing 0.6 mA at ss_hot (N*I_b0 = 0.9 mA): I_F ~ 40 uA;
* sinking: XMtop turns off and XMF carries the load.
XMF fd gf vcm vdd sg13_lv_pmos w=200u l=0.13u ng=50 ; 4 um fingers; bulk at vdd: the body effect adds ~0.1 V of VSG
*                                                  ; and keeps gf inside the OTA's range (<= 0.7 V at ff hot);
*                                                  ; 0.13 mA: 0.65 uA/um, gm/ID ~ 20; 1.4 mA: 7 uA/um, VSG ~ 0.65
XNfd fd fd fs vss sg13_lv_nmos w=80u l=0.5u ng=16  ; sense diode, 16 fingers of 5 um; 1.4 mA = 17 uA/um, VGS ~ 0.6
XNs2 fk fd fs vss sg13_lv_nmos w=5u l=0.5u         ; one finger: k = 1/16
XMfs fs en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ; en low: cut the follower path (~33 ohm on: 46 mV at 1.4 mA)
XPd fk fk vdd vdd sg13_lv_pmos w=2u l=1u           ; k*I_F = 2..90 uA back to the top: PMOS diode and mirror, L 1 as the units
XPm ag fk vdd vdd sg13_lv_pmos w=2u l=1u
XNb0 ag ufix vss vss sg13_lv_nmos w=2u l=2u        ; I_b0 = 10 uA: a copy of XNs (flat)
XMg ag ag vdd vdd sg13_lv_pmos w=3u l=0.3u         ; one finger of XMtop; carries I_b0 - k*I_F (1.3..8 uA)
XMagu ag en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; en low: source off
XMtop vcm ag vdd vdd sg13_lv_pmos w=300u l=0.3u ng=100 ; N = 100 fingers of XMg; 0.7 mA at 2.3 uA/um: VDsat 0.12..0.15 V
*                                                  ; < vdd - vcm = 0.19 V at ss_hot
XCvcm vcm vss cap_cmim w=82u l=82u                 ; 10 pF decoupling (the termination adds its own)

* ---------------------------------------------------------------- wire capacitance (Metal3 at ~0.2 fF/um)
XCw1 ictle vss cap_cmim w=5.8u l=5.8u              ; wire: 250 um to the ctle -> 50 fF
XCw2 ig1 vss cap_cmim w=6.3u l=6.3u                ; wire: 300 um to gain1 -> 60 fF
XCw3 ig2 vss cap_cmim w=7.3u l=7.3u                ; wire: 400 um to gain2 -> 80 fF
XCw4 iref vss cap_cmim w=7.3u l=7.3u               ; wire: 400 um to the four DACs -> 80 fF
XCw5 icm vss cap_cmim w=7.3u l=7.3u                ; wire: 400 um to the four DACs -> 80 fF
XCw6 o1 vss cap_cmim w=3.7u l=3.7u                 ; wire: 100 um gate line over 13 unit gates -> 20 fF
XCw7 o2 vss cap_cmim w=3.7u l=3.7u                 ; wire: 100 um gate line over 24 unit gates -> 20 fF
.ends tbias
