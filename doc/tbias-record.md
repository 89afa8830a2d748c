# tbias: record of the temperature-shaped bias

The cell is `cells/tbias.sp`. Its benches are `bench/decks/tbias_dc.sp`, `tbias_start.sp`,
`tbias_step.sp` and `tbias_sensor.sp`. The specification ("The technique") asks for a written record of
each change from the source's limiting chain, with its reason. This is that record. It also gives
the figures measured so far, each with the run that made it.

## The source

The source is the dissertation "Monolithically integrated receiver circuit in 0.35 um CMOS for
optical transmission systems with data rates up to 1.25 Gbit/s", TU Berlin 2004, section 4.2.2,
"Gain control over temperature".

- **What it controls.** A chain of nine DC-coupled CML stages whose gain, at constant bias current,
  varies by 40 to 70 dB over temperature, plus about 5 dB over process. The cause is the temperature
  dependence of the transistors' transconductance. The designers feared on-chip feedback at the
  70 dB reached at -40 C, so a circuit was added that *reduces* the stages' bias current at low
  temperature. This lowers gm and with it the gain. The result was a maximum gain of 55 dB instead
  of 70 dB and a spread of at most 15 dB including process. The section states that the
  compensation is incomplete, mainly because of process dependence, and that the aim was to prevent
  the very high gain at low temperature.
- **The sensor (its Fig. 4.21).** Two current sources drive MOS diodes: N0, and N1 and N2 in series.
  Below threshold (weak inversion) a diode's current at fixed gate voltage rises with temperature
  (an exponential law, like a bipolar transistor). Above threshold, mobility dominates and the
  current falls with temperature. Their Fig. 4.20 puts the reversal point slightly above threshold,
  near 0.9 V in that process. The difference U_FIX - U_VAR is the control voltage. Putting N1 and N2
  in series keeps that voltage's offset small.
- **The amplifier and current control (its Fig. 4.22 signals).** An operational amplifier
  "amplifies suitably" U_FIX - U_VAR and drives a transistor N3. N3 and its resistors *subtract* a
  current I_OUT from the chain's bias current source (input IREG). This lowers the current in the
  stages' tail transistors.

## What was taken

1. **The sensor principle.** A strong-inversion MOS diode held near its temperature-reversal
   (zero-TC) point gives U_FIX. A weak-inversion MOS diode gives U_VAR, which falls with temperature.
   Their difference is the control voltage.
2. **Three stages in order:** sensor, then an amplifier that adapts the voltage, then a current
   control built from a transistor and resistors that acts on a reference current.
3. **One control current for every stage.** The control current reaches the stages through the
   bias mirrors: the source's IREG node becomes the gate `o2` here. The ctle, gain1, gain2 and the
   DACs' common-mode current all copy it.

## What changed, and why

| # | Source | Here | Reason |
|---|---|---|---|
| 1 | Limiting chain: the bias is cut at low temperature to *cap* the gain. The control is one-sided, and a 15 dB spread was accepted. | Linear chain: the bias is shaped through 25 C in both directions to keep the midband gain *flat*. The ctle and gain stages are degenerated (gain about (R_L/R_s)/(1 + 1/(gm R_s/2)), gm R_s/2 about 1.5..2), so the bias corrects only the 1/gm residue. The law is I(-40)/I(25)/I(105) = 0.88 / 1 / 1.15 at tt, milder than the first lane's 0.78 / 1 / 1.29 (the design review, DR-16): one law for the CTLE, the gains and the CTLE's level shift, so that no common-mode step grows with temperature. The rest of the gain's temperature slope is taken by a rhigh part in the gains' R_s (see "Setting the law"). | PAM4 needs flat level spacing, so that thresholds trained at one temperature stay valid as the die heats (the specification, "The technique"; the design review, DR-2 and DR-3). |
| 2 | One strong diode against two weak diodes in series (N1, N2), which keeps U_FIX - U_VAR near zero for the following op-amp. | One strong diode XNs (one 2/2 finger, 10 uA) against one weak diode XNw (25 parallel fingers of the same 2/2). | With one diode on each side the threshold voltage cancels in U_FIX - U_VAR. With the source's 2:1 stack, one threshold voltage (about +-25 to +-50 mV over process in this kit) would remain in the control voltage. Here the difference is used whole (through R_T), not amplified around zero, so its 0.24 V offset does no harm. Measured: dV(25) = 0.234 / 0.244 / 0.254 V at ss_hot / tt / ff_cold, and its ratios are the same at all three corners (0.841 / 1.215; `tbias_sensor`). |
| 3 | An op-amp amplifies U_FIX - U_VAR and drives N3. | OTA_T holds node xt at U_FIX. xt feeds R_T in series with the weak diode, so R_T carries I_T = (U_FIX - U_VAR)/R_T. The weak diode is biased by that same current (a self-biased loop, with a single operating point because xt rises monotonically with I_T). | The voltage is "adapted" straight into a current. The gain is set by a poly resistor rather than by the op-amp's gain. The result is process-stable, and needs no separate current source for U_VAR. |
| 4 | N3 and resistors subtract a current from the bias source, at low temperature only. | The reference branch XMT carries I_u = (U_FIX - U_VAR)/R_T + U_FIX/R_F. R_F, from xt to vss, *adds* a nearly temperature-flat current, a quarter of I_u at tt 25 C. Taking R_F from the switched supply into xt instead subtracts (vdd - U_FIX)/R_F; the first lane did that for its steeper law. | Both directions are needed for a law set by the gain-flatness target. The slope depends only on the ratio R_T/R_F; the level depends on their common scale (see "Setting the law"). |
| 5 | 0.35 um CMOS. U_FIX near 0.9 V. | 1.2 V supply. U_FIX = 0.47 V and U_VAR = 0.23 V at tt 25 C. OTA_R and OTA_T use NMOS input pairs in weak inversion, so they work at 0.45..0.52 V common mode. | Headroom at 1.14 V (ss_hot). |
| 6 | Process left uncompensated (the source's Fig. 4.18: fast / nominal / slow curves apart). | The law's *shape* is the same at every corner: I(-40)/I(25) = 0.879..0.888 and I(105)/I(25) = 1.143..1.154. The threshold voltage cancels and R_T/R_F is a ratio. The *level* I(25) goes as 1/R_rppd: 22.5 / 25.2 / 28.7 uA at ss_hot / tt / ff_cold. | A level proportional to 1/R follows the stages' R_s (also rppd), so gm R_s, and with it the gain residue, moves less than the current does. |
| 7 | Not in the source. | A flat reference `iref` = 4 V_R/R_R for the DACs. The first lane's shaped `icm` for the DACs' common mode is gone (see "vcmo"). A `vcm` generator for the CTLE input and the termination centre tap. `vcmo`, a replica of gain2's output common mode, for the DACs' common-mode loops. An `en` input. | These come from the architecture, section 2 (the tbias row), and the design review (DR-2, DR-3, DR-18). |
| 8 | The source's bias stage is not described as self-biased. | No self-biased loop: the OTA tails come from a resistor (XRb) fed from the switched supply. Each loop (reference, sensor, vcm) has one operating point, so there is no start-up circuit. | Starting is checked at every corner (`tbias_start`, below). |

## Setting the law

With p = I_T(25 C)/I_u(25 C), the unit current follows

    I_u(T)/I_u(25) = p * I_T(T)/I_T(25) + (1 - p) * I_F(T)/I_F(25),

with I_F = U_FIX/R_F added for p < 1 (R_F from xt to vss) and -(vdd - U_FIX)/R_F subtracted for
p > 1 (R_F from the supply). At tt, `tbias_sensor` measured I_T(T)/I_T(25) = 0.851 at -40 C and
1.190 at 105 C on the first lane's cell; I_F is nearly flat. Putting these into the equation gives:

| p | I(-40)/I(25) | I(105)/I(25) | R_F |
|---|---|---|---|
| 0.75 (built, tt) | 0.89 (measured 0.884) | 1.14 (measured 1.149) | to vss |
| 1.00 | 0.85 | 1.19 | open |
| 1.47 (first lane) | 0.78 (measured 0.777) | 1.29 (measured 1.286) | to supply |

The p = 0.75 and p = 1.47 rows were simulated; p = 1.00 is the equation. `tbias_sensor` reads
p = 0.767 back at tt. The design rule for a unit current I_u25 and p < 1 is

    R_T = dV25 / (p * I_u25),    R_F = U_FIX / ((1 - p) * I_u25),

with U_FIX = 0.472 V and I_u25 = 5 uA at tt. dV25 depends on the current in the weak diode: it is
0.268 V at p = 0.75 (0.244 V at p = 1.47), so R_T and R_F were scaled together once by 1.088 to
bring the level back to 25 uA. p depends only on R_T/R_F; scaling both moves the level.

**Why p = 0.75.** The law sits in the middle of the plan's 0.85..0.92 / 1 / 1.08..1.19. A steeper
law keeps the midband gain flatter but grows every drop at 105 C, and the CTLE's saturation margin
at 105 C and 1.14 V is the tightest figure of the AFE (0.055 V at tt, 0.006 V at ff). The gain the
milder law leaves to fall at 105 C (L3 -6 % from 25 C with rppd alone) is taken by the gains'
degeneration: a sixth of each gain stage's R_s is rhigh (tc1 -2300 ppm/K), which lowers R_s when
hot and carries no DC current, so no drop moves. With it the AFE's static L3 moves -2.8 / -1.4 %
(tt), -2.9 / -0.9 % (ss), -1.8 / -2.4 % (ff) from 25 C to -40 / 105 C, and the midband gain 0.27 /
0.22 / 0.18 dB over -40..105 C (afe_temp at the three corners, through `signoff sim`, design time).

## iref

iref = 8 units of I_R = V_R/R_R, with V_R = 0.398 vdd from an rppd divider, so both its voltage and
its resistor are flat in temperature. Over -40..105 C, iref changes by 2.20 / 2.33 / 2.06 % at
tt / ss_hot / ff_cold (`tbias_dc`, iref_spread_pct). Almost all of this is rppd's own tc1 of
170 ppm/K: a single rppd changes 2.1 % over the range (a kit-model check run while designing, not a
committed deck). iref x R_rppd, the product the DAC thresholds see through their rppd loads, changes
0.29 / 0.17 / 0.43 % (irefr_spread_pct). A reference that is V/R_rppd cannot also be flat within 1 %
in absolute terms. This cell keeps V/R, because it keeps the thresholds flat (the design review,
DR-3). Making iref itself flat would move the thresholds by the same 2 %.

## vcm

vcm = 0.94 U_FIX + 1.06 V_R. OTA_V holds vcm/2 at the tap vsum between ufix and vr, and the weights
come from the tap resistors and the two source impedances. U_FIX (XNs at its zero-TC density) is
flat over temperature, rises 27 mV at ss and falls 23 mV at ff. V_R is a fraction of vdd, so it
falls 5 % at ss (1.14 V) and rises 5 % at ff (1.26 V). At the three locked corners the two
cancel:

- unloaded: 0.947..0.956 V over -40..105 C;
- under +-0.6 mA: 0.940..0.958 V.

**Limitation.** The cancellation depends on the locked pairing of the slow process with the low
supply: vcm moves about 0.5 V per volt of supply (0.398 x 1.06 directly, plus U_FIX's bias
current, which scales with vdd). Run at the other supply end (`tbias_dc`, 25 C runs with the
supply changed, unloaded, over -40..105 C): ss at 1.26 V 1.011..1.015 V, ff at 1.14 V
0.886..0.890 V, tt at 1.14 V 0.916..0.922 V, tt at 1.26 V 0.979..0.982 V. Only a reference that
holds over process and supply at once (a bandgap from the kit's diodes) would keep 0.95 +-0.03 V
there; none is built.

**Why not a replica of the CTLE input half circuit.** A replica (a diode-connected input device fed
by a mirrored current on top of a resistor standing for the tail) was tried twice:

- **Attempt 1.** I_z came from the 2/1 units, whose 0.22..0.26 V VDsat exceeds vdd - vcm =
  0.19 V at ss_hot. At tt alone it gave 0.888..0.907 V before tuning, with 6.6 mV of OTA offset
  drift.
- **Attempt 2.** I_z came from a low-density PMOS copy through an NMOS mirror of XNs. It gave
  0.989 / 1.024 / 1.062 V at ss / tt / ff (25 C; +-37 mV). The NMOS copy's drain sits at
  0.65..0.87 V against XNs's 0.45..0.50 V, so the I*R term moved +-10 % over the corners instead of
  +-5 %.

The summing tap needs no current source at 0.19 V of headroom, and it reuses U_FIX and V_R. A
replica would also track the CTLE's own VGS, which moves with process and with the shaped current.
The interface fixes an absolute 0.95 +-0.03 V instead.

**The driver is class AB.** A PMOS follower XMF sinks any current. A PMOS source XMtop is set by
the follower's own current, sensed by XNfd (k = 1/16), through I_top = N (I_b0 - k I_F) with N = 100
and I_b0 = 10 uA. With no load the follower carries 0.13 mA. When sourcing 0.6 mA it keeps about
40 uA at ss_hot. When sinking, XMtop turns off. The first cut was class A: XMtop a fixed 160 units,
0.76 / 0.64 / 0.89 mA of quiescent driver current at tt / ss_hot / ff_cold from `tbias_dc` on that
version. Class AB brought this down to 0.157 / 0.141 / 0.179 mA. The output is decoupled by 10 pF of
cap_cmim; the termination adds its own capacitance.

## vcmo

vcmo replicates gain2's output common mode for the DACs' common-mode loops. Five shaped units
(as ig2) feed a copy of the gains' mirror diode; two tail fingers (1/9 of a gain unit's half) sink
through a diode-connected 3.56 um pair device (1/9 of gain2's 32 um unit pair, so the sink sits at
a tail's VDS) and nine of gain2's load strips in one (10.4 kohm) from vdd. It tracks process,
supply, temperature and the law. vcmo minus gain2's output common mode at rest, over -40..105 C at
both supply ends (`afe_static`): -2.1..-0.4 mV (tt), -2.7..-0.9 mV (ss), -1.3..+0.2 mV (ff). It
drives gates only and costs 52 uA. Its strip and device follow gain2's rl and wp: change them
together. With the DACs' common-mode loops on vcmo no DAC uses icm any more, so its eight units
(40 uA) and its port were removed.

## Measured figures

Design-time runs of the decks on this revision (`python3 bench/dev.py bench/decks/<deck>.sp
--corner <corner>`, not a committed CI run). Temperature sweeps are -40..105 C in 5 C steps, so
both ends are present. Loads are diode-connected sg13_lv_nmos 2/0.5: one each for ictle, ig1 and
ig2, and four in parallel for iref; vcmo unloaded.

| figure (deck) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ictle = ig1 = ig2 at 25 C (tbias_dc) | 25.24 uA | 22.50 uA | 28.66 uA |
| tail law I(-40)/I(25)/I(105) (tbias_dc, ictle) | 0.884 / 1 / 1.149 | 0.888 / 1 / 1.143 | 0.879 / 1 / 1.154 |
| vcmo at 25 C; over T, unloaded (tbias_dc) | 0.933 V; 0.887..0.967 V | 0.893 V; 0.849..0.925 V | 0.973 V; 0.926..1.008 V |
| iref at 25 C; spread over T (tbias_dc) | 40.37 uA; 2.19 % | 35.19 uA; 2.31 % | 46.69 uA; 2.05 % |
| iref x R_rppd spread over T (tbias_dc) | 0.30 % | 0.18 % | 0.44 % |
| vcm, no load, over T (tbias_dc) | 0.948..0.951 V | 0.947..0.957 V | 0.948..0.950 V |
| vcm, sourcing 0.6 mA (tbias_dc) | 0.945..0.950 V | 0.945..0.955 V | 0.941..0.948 V |
| vcm, sinking 0.6 mA (tbias_dc) | 0.951..0.953 V | 0.951..0.959 V | 0.950..0.955 V |
| least VSD of an output source (tbias_dc, ictle) | 0.72 V | 0.62 V | 0.81 V |
| supply current at 25 C, no load (tbias_dc) | 0.368 mA | 0.325 mA | 0.423 mA |
| of which sensor, amplifiers, current outputs, vcmo replica | 0.211 mA | 0.184 mA | 0.244 mA |
| of which vcm driver | 0.157 mA | 0.141 mA | 0.179 mA |
| supply current with en low (tbias_start, idd_off) | 8 nA | 85 nA | 2 nA |
| start-up from en, slowest output to 1 % (tbias_start, t_all) | 0.31 us | 0.45 us | 0.21 us |
| vcm load steps 0 -> +0.6 -> -0.6 -> 0 mA, 1 ns edges, settling to 2 mV, Cext 0 / 50 pF (tbias_step) | <= 0.22 / 0.20 us | <= 0.38 / 0.36 us | <= 0.13 / 0.11 us |

In tbias_start, ig1 and ig2 are not measured separately: they are copies of ictle on the same gate.
Start-up at the crossings (`--temp` and the other supply end), to 1 %: 0.36 us at ss, -40 C,
1.14 V; 0.30 us at ff, 105 C, 1.14 V. vcmo settles with the others (t_vcmo 0.15..0.31 us).

The vcm transients during the 1 ns load steps are large: a 1.2 mA step into 10 pF dips to
0.67..0.79 V with Cext = 0, and to 0.83..0.88 V with 50 pF. They are not a requirement, because the
far end's common mode is static. The step bench shows that the loops settle without ringing.

## Not done

- No AC loop-gain or phase-margin analysis; stability is shown only by the transients above.
- No mismatch (Monte Carlo) run. OTA offsets from mismatch would shift vcm (x2 through the divider)
  and I(25), but not the law's shape.
- No noise and no supply-rejection bench.
- No layout. Poly resistance totals about 3.3 mm of rppd (0.5 um wide; R_R 1 um; the vcmo strip
  2 um), and cap_cmim about 12.6 pF. Its wires are plain capacitors: the two gate lines here, the
  output lines in the AFE level.
