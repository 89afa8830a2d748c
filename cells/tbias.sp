* tbias: temperature-shaped tail bias, flat DAC reference, termination and output common modes.
.subckt tbias en vdd vss ictle ig1 ig2 iref vcm vcmo

* ---------------------------------------------------------------- enable
XMe1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; inverter, minimum size: static control only
XMe2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u    ; (inverter)
XMsw vb enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; switched supply for R_b and the V_R divider:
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
* OTA_T holds xt at U_FIX: I_u = (U_FIX - U_VAR)/R_T + U_FIX/R_F; o2 is the shaped gate
XMt1 t1d xt tt vss sg13_lv_nmos w=8u l=1u ng=2     ; as OTA_R
XMt2 o2 ufix tt vss sg13_lv_nmos w=8u l=1u ng=2
XMt3 t1d t1d vdd vdd sg13_lv_pmos w=0.8u l=1u
XMt4 o2 t1d vdd vdd sg13_lv_pmos w=0.8u l=1u
XMt5 tt nb vss vss sg13_lv_nmos w=2u l=1u
XMT xt o2 vdd vdd sg13_lv_pmos w=2u l=1u           ; one unit: I_u = 5 uA at tt 25 C
XRT xt wv vss rppd w=0.5u l=135.9u b=0             ; R_T = 70.8 kohm: p = I_T / I_u = 0.75 at tt 25 C
XRF xt vss vss rppd w=0.5u l=790.6u b=0            ; R_F = 411 kohm to vss: adds U_FIX / R_F, flat (a quarter of I_u)
XCo2 o2 vdd cap_cmim w=20u l=20u                   ; 0.6 pF, as XCo1
XMo2u o2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; en low: shaped gate to vdd

* shaped outputs: ictle, ig1, ig2 = 5 units (25 uA); no icm: the DACs' common mode now follows vcmo
XMctle ictle o2 vdd vdd sg13_lv_pmos w=2u l=1u m=5
XMg1 ig1 o2 vdd vdd sg13_lv_pmos w=2u l=1u m=5
XMg2 ig2 o2 vdd vdd sg13_lv_pmos w=2u l=1u m=5

* ---------------------------------------------------------------- vcm = 0.94 U_FIX + 1.06 V_R, buffered
* U_FIX's process shift and V_R's share of vdd cancel at the locked corners; both are flat in T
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
* class AB output: follower XMF sinks; XMtop sources N (I_b0 - k I_F), N = 100, k = 1/16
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

* ---------------------------------------------------------------- vcmo: replica of gain2's output common mode
XMrp rpd o2 vdd vdd sg13_lv_pmos w=2u l=1u m=5        ; five shaped units, as ig2
XMrd rpd rpd vss vss sg13_lv_nmos w=10u l=1u ng=2      ; the gains' mirror diode
XMrt rps rpd vss vss sg13_lv_nmos w=10u l=1u ng=2      ; two tail fingers: 1/9 of a gain unit's half
XMrs vcmo vcmo rps vss sg13_lv_nmos w=4.44u l=0.13u    ; 1/9 of gain2's unit pair device (wp 40 um): holds the sink at a tail's VDS
XRro vdd vcmo vss rppd w=2u l=79.6u b=0                ; 9 of gain2's load strips (rl 8.6 um, 1153 ohm) in one

* gate lines (Metal3, ~0.2 fF/um)
Cw6 o1 vss 20f                                     ; wire: 100 um gate line over the flat unit gates
Cw7 o2 vss 20f                                     ; wire: 100 um gate line over the shaped unit gates
.ends tbias
