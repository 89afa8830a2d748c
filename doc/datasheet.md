# lilpamrx datasheet

PAM4 receiver slice, 1.25 GBd (2.5 Gb/s), IHP SG13G2, 1.2 V +-5 %, -40..105 C,
sg13_lv devices. The lane trains itself: the logic calibrates the 13 slicers'
offsets, walks the roaming slicer onto the four levels and sets the three
thresholds, then delivers 16-bit words at 156.25 MHz. The CTLE is drawn
(`layout/ctle.py`, 147.0 x 115.8 um, 17,025 um2) and signed off on its own;
every lane bench simulates its compact extraction. The equaliser, the CTLE
with gain1's low-frequency shelf, is shaped for the channel's skin and
dielectric tail. The logic goes through the kit's stock OpenROAD flow inside
CI with positive slack at both libraries and the kit's DRC and LVS clean; the
10 dB variant is not built.

Where a figure comes from: **[CI]** is the sign-off run of `.ci/run` named in
the README's results section; **[bench C]** a `signoff sim
signoff/lilpamrx.toml BENCH --corner C` run while designing; **[deck X, C]**
or "design-time" a plain deck run while designing, `python3 bench/dev.py
bench/decks/X.sp --corner C`. Design-time figures marked as of this issue
are from its sessions (2026-12-21 and 22) on the cells as built; rows not touched by
this issue keep the figures of the earlier sessions (2026-12-20), and a row
whose cell changed since says so. No figure is a hand estimate unless it
says so.

## Interface

| pin / signal | direction | what |
|---|---|---|
| padp, padn | in | receiver pads; 100 ohm on-die termination to a centre tap at vcm; 200 fF pad and ESD each (in the channel model) |
| far-end common mode | interface limit | **0.92..0.98 V**, DC-coupled, 25 ohm common-mode source impedance; the vcm driver sources or sinks up to 0.6 mA (second review of the plan, case 5) |
| ph0..ph3 | in | quarter-rate clock phases, 312.5 MHz, 50 % duty, ph<p> rising p x 800 ps after ph0, all moved by PHASE x 25 ps; benches drive each through 100 ohm with 50 ps edges (DR-21) |
| en | in | bias enable |
| hi[4:0], lo[4:0], mid[4:0], roam[5:0], zero | in | threshold codes and DAC zero, from the logic's code ports |
| t<i>[5:0] | in | slicer i trim, sign-magnitude, t[5] = 1 a negative trim, from the logic |
| sr[12:0] | out | SR-latch decisions: lo of phase p at sr[p], mid at sr[4+p], hi at sr[8+p], roaming (ph0) at sr[12] |
| rx_word[15:0], rx_valid | out (logic) | 8 Gray-coded symbols a word at 156.25 MHz, oldest symbol in rx_word[1:0]; L0 00, L1 01, L2 11, L3 10 |
| APB3 (pclk = clk_w) | in/out (logic) | the register block below |

Thresholds: outer-high +T_hi = code x 8 mV, outer-low -T_lo = -code x 8 mV,
middle (code - 15.5) x 4 mV, roaming (code - 31.5) x 10 mV, each referred to
the slicer inputs. A slicer decides sign(v_in - v_th - v_off + t), t = s x
mag x step.

## Operation

After reset the sequencer waits for the bias (BIAS_WAIT), checks that the
input is idle (the roaming slicer at +95 and -95 mV sees no hit in 64 samples
each), puts every DAC in `zero` and searches the 13 trims in parallel (CAL),
checks again (idle, the trims' median and their spread about it), adapts the
thresholds with the roaming slicer (two rounds of sign-sign walks onto each
level: the first on every phase-0 decision towards the level's share of the
symbols, (2k+1)/8 below level k, so that a level lying across a reset
threshold is still found; the second on decisions qualified as level k;
thresholds at the midpoints, clamped at each DAC's end; a round whose levels
lie under 60 mV apart starts again), and enters RUN, where rx_valid rises once
the word alignment holds. In RUN the roaming slicer goes on walking the levels
and a threshold moves one code when its midpoint has lain more than 1/2 LSB
away for a set number of passes, with rx_valid untouched (background
adaptation, see Registers). PHASE is written before the start; a later write
steps the clock phase one code a word and holds rx_valid low until the last
step has left the pipeline, then re-seeds the checker. Every wait has a
time-out and ends in FAULT with a cause code.

The benches train at 25 C on a lane model of the corner's process and supply
(pulse response with the clocks running, the AFE's static curve with the
evaluating slicers' dip at the instant, the DAC transfers, the measured
sampling instant, trim step and noise, all from that run's own simulations),
then switch the model to the corner's temperature and let the logic track in
RUN for 20,000 words (about 16 passes), read the codes back through the
registers, and drive the transistor lane with them at the corner's
temperature. The lane-level tables below are those of the CI run of
a535ae5. The CI run of 5e7b13a (README), with this session's cheaper benches
(56 held symbols before the lead), left the codes, PHASE and the model's
figures as they were and moved the transistor eyes by at most 0.4 mV (the
smallest at the thresholds 97.3 / 106.3 / 85.7 mV, eye height 107.1 / 108.3
/ 90.7 mV); design-time runs say so.

![training, then tracking in RUN through a drift of the levels](plots/training_trace.png)

The training trace is the rtl bench's warm-up drift scenario on the tt lane
model (`python3 bench/rtl_bench.py --plots --only warm_up_drift`): the
sequencer's states, the thresholds at the slicer and the roaming slicer's
walk; in RUN the levels grow by 5 % and the thresholds follow one code at a
time while rx_valid stays high.

## Measured at the lane level

The `lane` bench at each corner in the CI run of commit 60768fd (README):
codes and trims found by the logic at 25 C on the corner's process and supply
and tracked in RUN on the model at the corner's temperature, the lane at the
corner's temperature, the CTLE's compact extraction, a computed time point at
each sampling instant (DR-50), the slicers' pairs at 6 x 0.18 um (issue 33).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| training: state, cause; words tracked, rx_valid low | RUN, 0; 20,000, 0 | RUN, 0; 20,000, 0 | RUN, 0; 20,000, 0 |
| PHASE | 10 | 8 | 13 |
| codes hi / lo / mid at 25 C -> tracked hi / lo / mid / roam | 17/16/17 -> 17/17/16/38 | 20/20/16 -> 20/20/16/41 | 14/14/16 -> 14/14/16/37 |
| L3 / ISI at the slicer, model (25 C), mV | 209 / 29 | 237 / 36 | 192 / 31 |
| the slicers' dip at the instant, 25 C, % of the node | 4.1 | 4.7 | 4.6 |
| symbol errors / checked (PRBS7Q, worst of 8 slips) | 0 / 128 | 0 / 128 | 0 / 128 |
| smallest eye height at the slicer inputs, mV | 111.1 | 111.2 | 92.4 |
| eye heights low / mid / high, mV | 115.2 / 114.6 / 111.1 | 113.1 / 114.2 / 111.2 | 99.6 / 102.5 / 92.4 |
| eye at the trained thresholds, smallest, mV | 105.5 | 108.3 | 91.6 |
| eye at the thresholds, phase 0 / 1 / 2 / 3, mV | 110.2 / 111.3 / 105.5 / 107.7 | 115.5 / 108.3 / 112.4 / 110.1 | 100.0 / 91.6 / 93.3 / 96.1 |
| the model's eye at the same thresholds, mV | 106.5 | 107.3 | 92.1 |
| middle-eye width, UI | 0.7438 | 0.7188 | 0.7500 |
| level ratio, fitted / raw means | 0.972 / 0.942 | 0.962 / 0.932 | 0.978 / 0.951 |
| L3 in the lane (fitted), mV | 200 | 228 | 180 |
| model's smallest eye, corner's temperature, tracked codes, mV | 106.5 | 107.3 | 92.1 |
| model against transistors: opening / at the thresholds | 1.3 / 1.0 % | 0.3 / 0.9 % | 1.5 / 0.5 % |
| PRBS7Q opening over the ideal eye: lane model (with the dip) / equaliser's form / AFE response | 0.81 / 0.85 / 0.85 | 0.70 / 0.75 / 0.77 | 0.74 / 0.81 / 0.80 |
| model SER (log10): 1 mV at the pad / worst phase's thresholds, measured noise | -115.3 / -83.2 | -88.3 / -72.7 | -172.4 / -110.6 |
| noise at the slicer, mV rms | 1.36 | 1.37 | 1.32 |
| latency pad to word, worst of 8 slips, ns | 15.46 | 15.40 | 15.53 |
| supply power, mW | 13.7 | 12.5 | 15.2 |
| energy, pJ/bit | 5.48 | 5.02 | 6.07 |
| CPU of the run, lane / of it blocks, min (CI run of bce1024) | 10.8 / 2.2 | 12.2 / 3.7 | 12.5 / 3.7 |
| CPU of the blocks bench alone, min (the same run) | 2.3 | 3.7 | 3.7 |

Against the CI run of cd1986f, on the 8 x 0.13 um pairs of issue 30, the
slicers' dip at their instant rose from 3.1..3.8 to 4.1..4.7 % of the node,
the smallest eye moved from 112.2 / 112.5 / 93.4 to 111.1 / 111.2 / 92.4 mV,
the eye at the thresholds from 107.5 / 111.6 / 89.6 to 105.5 / 108.3 / 91.6
mV and the PRBS7Q opening from 0.82 / 0.71 / 0.75 to 0.81 / 0.70 / 0.74;
PHASE, the codes but tt's middle one at 25 C, the latency and the energy did
not move.

Before this issue's equaliser (CI run of b24fe06, the same conditions) the
smallest eye was 53.9 / **50.4** / 55.7 mV, the middle eye 0.42 / **0.331** /
0.49 UI, the model's eye 51.8 / 30.7 / 44.3 mV, the eye at phase 0's trained
thresholds 30.4 mV at tt (design review DR-35, from that run's waveforms), and
L3 + ISI at ss, 25 C 293 mV. The middle eye's width is now scanned a whole UI
either side of the instant (it outlasted +-0.5 UI). The model's eye at the
thresholds stood 24..37 % above the transistors' in the CI run of c20def4:
the slicers in evaluation pull their shared input down by 6.0..7.4 % of its
value for about 100 ps about their instant, and the pulse deck, clocked at
PHASE 0, carried that dip at PHASE 0's instants only, while the lane samples
at the trained PHASE, 175..275 ps later. `blocks` now fits the unclocked pulse
to the clocked one away from the instants, takes the dip's depth from the
difference at the instants (`instant_dip_*_pct`), gives the pulse back without
its dips and folds the depth into the static curve, so the model's levels,
and the thresholds trained on them, are those the slicers see. The PRBS7Q
opening over the ideal eye (the pulse's main cursor) falls by the same
factor. Phase 0 evaluates four slicers (the roaming one too) and reads about
1.5 % lower than the model's one dip (its eye at the thresholds is the
model's highest, 103 / 112 / 95 mV against 98 / 109 / 87 mV on transistors).

## The CTLE: an equaliser for the channel's tail

The channel loses 8 dB at 625 MHz, but also 1.8 dB at 10 MHz and 2.7 dB at
30 MHz through its skin and dielectric tail. The first CTLE (zero about
100 MHz, poles 263 MHz and 1.27 GHz) was a mid-band shelf: its boost was done
by 300 MHz, it over-corrected post-cursor 2 and left the tail, so the PRBS7Q
opening was 0.48 / 0.39 of the ideal eye at tt / ss_hot (design review DR-33;
`make equaliser` on those cells gives the same). The equaliser now has two
parts: the CTLE reshaped to boost at 1.5..1.8 GHz, and a low-frequency shelf
in gain1 (the next section), chosen with `model/equaliser.py`.

The CTLE keeps its pair (200 um), split tails (1.5 mA a side), Rs (348 ohm)
and 115 ohm loads, so its DC circuit and drop are unchanged; its AC parts are
new:

| device | value | why |
|---|---|---|
| Cs, straight across the sources | 1.54 pF (32 um square) | the zero, about 360 MHz drawn at tt; the 2 x 20 ohm that capped the degeneration's pole at 2.5 x the zero are gone |
| Cx, across the drains | 0.10 pF (8 um) | with the drains' 75 fF of wiring a side, the pole that ends the boost |
| Cf, across each level-shift resistor | 1.45 pF (31 um) | carries the signal past Rl above 95 MHz: Rl into gain1's gates was a 1.0 GHz pole |
| Rl, level shift | 1.17 kohm at 93 uA (sink x3 the diode) | 0.11 V of DC shift only; the lighter sink takes 11 mV off the loads' drop |

On signoff's extraction of the drawn cell, loaded by gain1 with its shelf as
in the lane (`signoff/ctle.toml` in the CI run; the fitted zero and poles from
design-time runs of the same layout, before the deck followed gain1's last
capacitor change, which moved the peaking by at most 0.04 dB):

| corner | DC gain | boost at 625 MHz | peak over DC | peak at | fitted zero; poles |
|---|---|---|---|---|---|
| tt | -6.53 dB | 4.62 dB | 6.99 dB | 1.62 GHz | 360 MHz; 1.18, 2.66 GHz |
| ss_hot | -6.66 dB | **5.72 dB** | 7.45 dB | **1.38 GHz** | 281 MHz; 0.91, 2.50 GHz |
| ff_cold | -6.42 dB | **3.39 dB** | 6.44 dB | **1.87 GHz** | 472 MHz; 1.61, 2.70 GHz |

The plan's zero is 400 MHz +-15 % with 3.5..5 dB at 625 MHz and the peak at
1.5..1.8 GHz: tt meets it, while ss_hot and ff_cold move out with the
passives' spread (rppd and cap_cmim about +-10 % each, so about +-20 % on the
RC; pending `budget-ctle_shape`). The locked peaking, 6..8 dB, holds at every
corner (the CI figures in the README). The Cf/Rl doublet leaves a dip of
0.25..0.55 dB below the DC gain near 100 MHz, which the equaliser's form
fits as a term of its own.

The CTLE's saturation margin at 1.14 V, 105 C is still the price of its
linear range (0.19 V of drop, kept): -0.040 V at ff (it was -0.050; the
lighter level-shift sink gave the 10 mV) and 0.011 V at tt against 0.05 V
(pending `lilpamrx:spec:saturation_margin`); its attempts are below.

### Linear range (issue 7)

The first CTLE (77 ohm loads, 0.136 V drop) had a steering range, 2 x R_L x
I_tail = 0.23 V, no larger than its boosted output peak: the pair steered its
whole current on every large edge, and the lane lost 11..20 % of L3 and the
level ratio (0.846 at ss_hot). The built CTLE takes a 0.19 V drop (steering
range 0.35 V) and a larger Rs for the same DC gain (a resistor in series with
Cs, which kept the pair degenerated on the edges, went with this issue's
reshape). On a full-swing PRBS7Q
behind the channel, L3 at the CTLE's output falls by
1.6..4.5 % against a tenth-swing run (the first CTLE: 4.9..15 %), and at the
AFE output by 1.9..6.1 % (4.4..13.3 %), over tt, ss and ff at 25 C and at the
corner's temperature (design-time runs of the AFE alone behind the channel,
not committed).

## Gain stages and the low-frequency shelf

gain1 carries the shelf: R + C across its degeneration R_s (rppd and
cap_cmim), so that R_s (385 ohm, gm R_s 5.7) sets the DC gain and R_s in
parallel with R (211 ohm, gm R_s 3.1) the in-band gain. The step between
them is a DC loss, not a high-frequency gain: the shelf lifts everything above
its zero against the channel's skin and dielectric tail. gain2 is the plain
stage (`gain_core`, the same subcircuit without the shelf), widened to a
40 um pair and R_s 2.35 um so that the two stages carry the shelf's depth in
band (an equalised link settles near its in-band gain, design review DR-41).
A 180 fF source capacitor in gain1 gives back the bandwidth that gain2's
wider gates took (1.39 -> 1.70 GHz). Plain decks at each corner (design-time
runs of this issue on the cells as built):

| figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| gain1 DC / in-band gain | 0.00 / +3.07 dB | +0.10 / +3.11 dB | +0.03 / +3.14 dB | |
| shelf depth / zero | 3.07 dB / 24.3 MHz | 3.01 dB / 20.0 MHz | 3.11 dB / 29.9 MHz | 2.5..3.5 dB, 20..30 MHz |
| gain1 gm R_s in band / bandwidth | 3.10 / 1.70 GHz | 3.12 / 1.72 GHz | 3.07 / 1.69 GHz | >= 3 / >= 1.5 GHz |
| gain2 gain / gm R_s / bandwidth | +2.46 dB / 3.05 / 2.13 GHz | +2.60 dB / 3.01 / 1.93 GHz | +2.49 dB / 3.06 / 2.34 GHz | / >= 3 / >= 1.5 GHz |
| AFE DC gain / gain at 312.5 MHz | -4.05 / +0.29 dB | -3.92 / +1.34 dB | -3.88 / -0.44 dB | about -7 / -4 dB |
| AFE boost at 625 MHz over DC / peak at | 6.51 dB / 914 MHz | **7.45 dB / 814 MHz** | **5.41 dB** / 1002 MHz | 6..6.5 dB / 0.9..1.0 GHz |
| gain1 / gain2 compression at the 0.30 V peak (shelf shorted) | | 0.71 / **1.53 %** | 0.98 / **2.30 %** (-40 C) | 1 % at ss_hot, 2 % at -40 C |

The AFE's gains sit above the plan's stack (-4 dB at DC against about -7,
+0.3 dB at 312.5 MHz against about -4, tt): they were set by L3 at the
slicer, which is what the level plan judges, not by the stack. The static curve, the level ratios and the compression are taken in
band: `afe_temp`, `afe_static` and `gain_comp` short the shelf's capacitor
for their DC sweeps (a DC sweep sees gain1 with its larger DC degeneration
and reads its distortion about 1.8 x too low, DR-41), and open it again for
the AC and noise runs. In `blocks` the lane model takes its static curve from
the full-swing pattern response, so in band already.

The level plan asks for L3 at the slicer between 225 and 260 mV at every
corner: the lane model at 25 C gives 211 / 240 / 191 mV (tt / ss_hot /
ff_cold; the CI run's `blocks`), inside the roaming DAC's reach (L3 + ISI
242 / 278 / 223 mV against 300), but tt and ff_cold sit below the window
(pending `budget-level_plan_l3`): L3 at ss is 1.24 x that at ff, wider than
the window's 1.16, from the termination (109 against 91.5 ohm) and the CTLE's
zero moving with the passives. More gain is held back by gm R_s >= 3, gain1's
bandwidth and gain2's margin; the CTLE's DC gain (-6.5 dB, budget -6 +-1) is
the lift left.

## The equaliser model

`model/equaliser.py` holds the equaliser's analytic form, each part as its
equation: the CTLE (a zero, two poles and its DC gain, with the dip of its
level shift as an optional term), gain1's shelf (a zero and a DC loss) and
its source capacitor's lift, and each gain stage's pole. It fits the form to
a simulated AC response by least squares on log magnitude and phase
(1 MHz..3 GHz), applies it to the channel's Sdd21 for one L3 symbol (800 ps,
80 ps edges, 1.6 us FFT window), and prints the cursors, the PRBS7Q opening
over the ideal eye (2/3 of the main cursor) and the worst-case ratio
(1 - 3 sum|c_k| / c0, cursors -4..+122 UI). `blocks` prints the same figures
for the form fitted to the AFE at the corner's temperature beside the lane
model's own opening. Known-answer tests: a one-pole response gives its
analytic cursors, and the fit recovers the parts of synthetic responses.

The plan's shape (CTLE zero 400 MHz, poles 1.3 and 2.5 GHz; shelf 25 MHz,
3 dB; gains' poles 3 GHz) gives an opening of 0.905 and a worst case of 0.647
(0.59 over all 32 corners at +-15 %), against the architecture's 0.91 and
0.62; the worst case depends on how much of the skin tail is counted (0.493
with the tail to 1.6 us), which the plan does not state. A sweep put the
optimum flat over a shelf zero of 20..30 MHz and a depth of 2.5..3 dB; a
deeper shelf over-corrects the tail, a shallower one leaves it (`python3
model/equaliser.py --ideal`, `--sweep`; no simulator).

Fitted to the built cells at each corner (`make equaliser`: plain AC decks on
the schematic cells; design-time runs of this issue):

| corner | CTLE zero / poles | CTLE dip | shelf zero, depth | gain1 / gain2 pole | opening / worst, cells' forms | AFE's own response |
|---|---|---|---|---|---|---|
| tt | 317 MHz / 1.22, 2.84 GHz | 86 MHz, 1.3 dB | 22.8 MHz, 2.97 dB | 1.40 / 2.01 GHz | 0.83 / 0.58 | 0.85 / 0.57 |
| ss_hot | 260 MHz / 1.00, 2.62 GHz | 71 MHz, 1.1 dB | 18.5 MHz, 2.89 dB | 1.42 / 1.87 GHz | 0.80 / 0.54 | 0.79 / 0.53 |
| ff_cold | 389 MHz / 1.53, 3.02 GHz | 105 MHz, 1.6 dB | 28.6 MHz, 3.05 dB | 1.36 / 2.16 GHz | 0.79 / 0.52 | 0.80 / 0.51 |

The shelf sits at the sweep's optimum; what is left is the CTLE's spread over
the corners (its zero 260..389 MHz with the dip in the form; 281..472 MHz
without it), ss_hot's low zero the worst. The first CTLE's cells fitted the
same way give 0.48 / 0.39 at tt / ss_hot, as design review DR-33 found.

![channel, CTLE and AFE at three corners](plots/equaliser.png)

## The eye at the thresholds (DR-35, DR-36)

A slicer sees the eye about its trained threshold, not the opening between
the levels. `lane` prints, on transistors, the smallest eye at each phase's
trained thresholds: twice the least distance of a level's samples from its
slicer's threshold (the DAC's reference less that slicer's trim), each of the
four phases with its own trims, and the model's eye at the same thresholds
and instants. `blocks` prints the model's SER at the thresholds of the worst
phase with the measured noise and 8 ps rms RJ.

In the CI run of 60768fd, on the codes tracked at the corner's temperature
(rows threshold_eye >= 84 mV, the plan's figure since issue 21 (DR-48),
threshold_eye_match <= 20 % and ser_thresholds <= -12, all met; the model's
figure in brackets is the smallest of the phase's three eyes):

| phase | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0: low / middle / high eye, transistors (model), mV | 114.2 / 112.6 / 110.2 (107.4) | 130.4 / 115.5 / 120.6 (114.9) | 100.0 / 104.1 / 100.4 (99.7) |
| 1: low / middle / high eye, transistors (model), mV | 111.3 / 113.5 / 113.3 (110.4) | 108.3 / 119.6 / 121.4 (116.2) | 96.3 / 103.8 / 91.6 (92.1) |
| 2: low / middle / high eye, transistors (model), mV | 113.6 / 114.2 / 105.5 (107.5) | 117.9 / 112.9 / 112.4 (114.5) | 114.2 / 102.1 / 93.3 (94.1) |
| 3: low / middle / high eye, transistors (model), mV | 116.3 / 116.6 / 107.7 (106.5) | 120.8 / 130.7 / 110.1 (107.3) | 98.0 / 102.8 / 96.1 (97.8) |
| smallest, transistors / model, mV | 105.5 / 106.5 | 108.3 / 107.3 | 91.6 / 92.1 |
| model against transistors (threshold_eye_match) | 0.99 % | 0.91 % | 0.52 % |
| the specification's opening (eye_height), mV | 111.1 | 111.2 | 92.4 |
| SER at the worst phase's thresholds, measured noise, 8 ps RJ (log10) | -83.2 | -72.7 | -110.6 |

ff_cold holds the 84 mV by 7.6 mV. The plan's budget behind that figure
counts a threshold's displacement twice: DAC step, training error and drift
within 12 mV leave 84 mV on the nominal lane, and a trimmed offset within
12 mV, also twice, leaves the specification's 60.

### The AFE's offset in the eye budget (DR-59)

The calibration trims every slicer on the idle input at zero reference, so
each trim also cancels the AFE's output offset; at the outer thresholds the
trim weighs 1.3..1.5 x, and 0.3..0.5 of that offset is left there. The
`afe_offset` bench measures the offset at the slicer bus with the pad idle, at
the corner's temperature and at 25 C where the calibration runs (rows
afe_offset and afe_offset_sigma, stretch, 30 samples a corner).

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| worst of 30 / sigma, mV | 11.96 / 4.98 | 14.03 / 5.68 | 10.78 / 4.72 | afe_offset, CI runs of fc79647, 448e52c, cd1986f and bce1024 (the same) |
| sigma over 300 samples at 25 C / 3 sigma, mV | 5.86 / 17.6 | 6.11 / 18.3 | 5.84 / 17.5 | design-time `--samples 300` runs of c76e739 |
| worst of 300, mV | 18.6 | 20.9 | 17.7 | the same runs |
| drift from 25 C to the corner's temperature, sigma, mV | | 0.78 | 0.57 | the same runs |
| left at the outer thresholds at 3 sigma (0.3..0.5 x), mV | 5.3..8.8 | 5.5..9.2 | 5.3..8.8 | from the line above |

The plan's 41 mV at 3 sigma is met about 2.2 times over. The seeds 1..30
read low: over ten blocks of 30 samples the sigma spans 4.6..7.4 mV and the
worst 9.8..19.3 mV. With rerun groups of the kit's mismatch terms (outside
sign-off, 30 tt samples each) the threshold and mobility terms alone gave
4.0 mV sigma, the fixed length and width terms 5.3 mV and the resistors
1.7 mV: half the variance is the 2 nm of length that does not shrink with the
pairs' area, so larger pairs would buy little and the plan's offset correction
ahead of the slicers is the remedy. At 3 sigma this term takes 5.3..9.2 mV of
the 12 mV of threshold displacement that the budget above allows, against
12..20 mV at the plan's 41 mV.

## The slicer's offset at the thresholds (DR-46, DR-63)

The logic searches each slicer's trim at zero reference and 25 C; the data
slicers then decide at +-187 mV and the roaming slicer up to +-300 mV. There
the offset holds terms that vanish at zero reference. As a pair leans, its
leaning device weighs more in the offset and the other less, and the trim
on da/db weighs more than at zero reference; so the trim, sized for the
sum, misses by a fraction of the pairs' own offset. The pairs are therefore
6 x 0.18 um (W/L 33): at +-187 mV their devices weigh 0.88..1.13 and the trim
1.15..1.27 x its zero-reference weight at ss_hot, against 0.81..1.15 and
1.25..1.38 x on 8 x 0.13 um pairs (sensitivity runs of an edited copy of
`slicer_cal`'s measure deck, not committed). Their lower pre-gain raised the
noise; 4 fF of metal fingers on da/db and 1.5 fF on xa/xb bring it back
(slicer_noise 1.78 mV at ss_hot, 1.74 before). The two clocked tails'
mismatch, which the reference pair's steering refers to the input, is held
by their 10 x 0.52 um area. A CM difference between the input and the
references moves the threshold 0.33 mV a mV at 187 mV (ss_hot; 0.46 on the
earlier pairs): over the 300 samples at ss_hot the AFE output's CM and vcmo
differ by 6.2 mV sigma, through the mirrors of gain2 and its replica.

As the tails fire, each pair draws its gate charge from its pins. The
input's comes through gain2's 230 ohm and dips within the decision; the
reference's comes from the DAC's 480 fF and barely moves. The two pairs'
common modes, and with them their gains, would part, and the threshold move
in proportion to the reference (8.4 mV at +-187 mV for one nominal slicer
at tt on the earlier pairs). The slicer therefore returns that charge: a MOS
capacitor of the input pair's size on each of its four pins, its channel on
a node that follows the clock through 600 ohm, is on in reset and turns off
as the tails fire. A nominal slicer then sits within 0.54 mV of its
reference at +-187 mV at ss_hot (the same edited deck); the case of four
slicers on one bus (4.2 mV at most on the earlier pairs) was not run again.
The capacitors add no offset of their own; the slicer's input is 18.9..20.7
fF a pin evaluating (slicer_kickback) and its clock pin 158 / 151 / 167 fF
(slicer_power; 164 / 158 / 173 on the earlier pairs).

`slicer_cal` measures what is left with the slicer driven as in the lane:
its input through gain2's loads onto 150 fF a side of bus, each reference
pin through a threshold DAC's output leg (4.2 kohm about vcmo) with the
DAC's 400 fF kickback capacitor and 80 fF of wire, its clock through phase
0's buffer beside three more slicers' clock pins. The trim is found by
rx_offset_cal in the loop at 25 C, the offset then by bisection at references
0 and +-187 mV at the corner's temperature, at the AFE's output CM and vcmo
there. The row offset_trimmed takes the worst of 30 samples a corner, one
draw; `make offset-run` takes 300 a corner (doc/slicer_offset_run.md).

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| offset_trimmed, worst of 300, mV | 11.52 | 11.52 | 11.91 | `make offset-run` of 7014d84 |
| samples over 12 mV / over 10 mV, of 300 | 0 / 2 | 0 / 3 | 0 / 2 | the same |
| sigma after trim at reference 0 / +187 / -187 mV over 300, mV | 1.53 / 3.03 / 2.99 | 1.26 / 3.61 / 3.77 | 2.66 / 3.62 / 3.46 | the same |
| untrimmed sigma over 300, mV | 12.55 | 11.24 | 14.31 | the same |
| offset_trimmed, worst of 30 (one draw), mV | 8.40 | 8.01 | 8.79 | slicer_cal, CI runs of 60768fd and bce1024 |
| the 8 x 0.13 um pairs: worst of 300, mV (samples over 12 mV) | | 16.21 (5) | | `make offset-run` table of 38564cb |

The untrimmed sigma stands above the plan's 12 mV (pending
`budget-slicer_offset_sigma`); the input pair and the latch set it, and the
trim's range (least 58.2 mV) covers the worst untrimmed offset.

### The trim at the references

`slicer_trim` judges the trim's step (1.8..2.7 mV) and range (>= 55 mV) at
input CM 0.85, 1.00 and 1.15 V, at references 0, +-187 and +-300 mV, at 25 C
and at the corner's temperature (issue 22; before, reference 0 at the
corner's temperature only). The largest step at each reference (mV; the
least step and range lie at reference 0, 0.85 V CM):

| reference | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 3.82 | 3.28 | 4.51 |
| +187 / -187 | 4.21 / 4.21 | 3.63 / 3.67 | 4.94 / 4.98 |
| +300 / -300 | 4.83 / 4.87 | 4.29 / 4.32 | 5.64 / 5.68 |
| least step / least range | 2.54 / 73.2 | 1.98 / 58.2 (25 C) | 2.89 / 83.1 (-40 C) |

(CI run of 60768fd.) The step grows over the input CM and 1.1..1.2 x from 0
to +-187 mV, 1.3 x to +-300 mV (1.6..2.2 x on the earlier 8 x 0.13 um
pairs); at ss, 25 C, where the logic calibrates, it is smallest. The least
step and the range hold at every corner; the largest step does not: one
capacitive unit spans 1.98..5.68 mV over these conditions, a 2.9 x spread
against the 1.5 x window of 1.8..2.7 mV, and slicer_trim_step_max stands in
`signoff/pending` with these figures. The ratio of a step at +-187 mV to the
one at zero reference, which the plan once held to +-5 % (DR-43), is not
judged since DR-46: a trim of constant weight found at zero reference would
still leave about 4 mV sigma of the offsets that appear at the reference.

### The bench

The measuring transient stops at each read to set the next input; after
each change of reference it drops six cycles while the DAC's leg settles
(about 2.1 ns a time constant; twelve cycles gave the same thresholds). Two kinds
of stop lost samples (DR-63): ngspice ended the transient on "Timestep too
small" as a metastable decision resolved (the tail node at 6 mV, the pairs'
drains at 10 mV; about 1 sample in 150 at ss_hot), and a read was passed over
when a time point fell 1.8 fs before its breakpoint. Since issue 22 each read
is a `stop when time ge` 1 ps early, deleted once hit; the bench runs with a
node tolerance of 10 uV (not 1 uV), and `run_deck` names a numerical stop,
after which the bench runs that deck again at reltol 1e-4 and then at a node
tolerance of 0.1 mV, each named in a note, and fails if the last stops too.
Over 300 samples at each corner (runs of 68cc718) 3 of 900 samples stopped
at 10 uV and all three finished on the first retry; on them the option sets
that ran through agree within two bisection cells (0.8 mV).
`tests/test_numerical_stop.py` replays samples 138, 292 and 53 of ss_hot.

## Pulse window and preamble (DR-34)

The channel's tail is long: a 30 UI pulse left about 0.07 of the main cursor
out of the model's ISI, and the lane's 24-symbol preamble started the pattern
from rest. `blocks` now takes an 80 UI pulse as an 8 UI pulse with the clocks
running (kickback removed by a quiet run, as before) spliced onto an
unclocked tail from the lane without slicers and DACs, blended linearly over
the clocked window's last 4 UI; the tail deck runs 20 UI past the pulse's end
so that what is left out is printed. The lane's transient starts from rest
with 56 symbols run with the clocks held (slicers in reset), then the clocks,
the 24-symbol lead and the checked symbols. Since the second session of
issue 15 the stream starts 8 symbols into PRBS7Q, so the sampled, checked and
energy symbols are the pattern's same symbols as with the earlier 64 held
ones; the transient is 3 % shorter in time points.

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| pulse length | 80 UI | 80 UI | 80 UI | blocks, CI run of a535ae5 |
| tail beyond the 8 UI clocked window | 15.3 mV | 16.2 mV | 15.5 mV | blocks, CI run of a535ae5 |
| tail beyond the 80 UI pulse (the next 20 UI) | 2.15 mV | 2.17 mV | 2.19 mV | blocks, CI run of a535ae5 |
| the model's eye, whole history against the preamble's | 0 mV lost | 0 mV | 0 mV | blocks, CI run of a535ae5 (`preamble_eye_loss_mv`) |

The clocked head is 8 UI since issue 15: with the slicers' dip taken out of
the pulse, a design-time tt run with `BLOCKS_SPLICE_CHECK=1` (commit 19e7f8b)
gave the model's eye 108.27 mV spliced against 108.23 mV with all 80 UI
clocked, the pulses within 0.037 mV from the fade on, and the two clocked
pulses cost a third less. The 16 UI splice was checked once at tt against an
80 UI pulse clocked all along (outside CI, on the cells before issue 14's
equaliser): the cursors differ by 0.27 mV summed and the pattern eye by
0.02 mV (61.77 against 61.75 mV); the unclocked pulse is 3.9 ps early. On the
same run the old 24-symbol lead alone lost 0.82 mV of the model's opening
and 1.70 mV at the thresholds; the transistor waveform of that run settled
only from 56 symbols of history (its eye at the thresholds 30.4 mV from
symbol 12, 42.9 mV from symbol 68 onward), which is why the lane kept 64
held symbols (now 56, the least that history asks for) rather than the 16
that the model alone would ask for. Holding
the clocks through the preamble saves 7 % of the lane's CPU and moves no eye
by more than 0.006 mV.

## The lane's transient: a computed point at each instant (DR-50)

The lane's transient puts a time point on every sampling instant: a
zero-valued PWL source on a node of its own has a corner at each instant, and
the bench stops if an instant is not a computed point (ngspice 45 lands on
every one exactly). With the samples no longer interpolated, the step cap
rose from 20 to 30 ps; the far-end source has no PWL corner where a symbol
repeats (the same waveform, a quarter fewer breakpoints); the stream plans 131
symbols, of which the checker counts 128 at every slip (130 also give 128,
129 give 120). 40 and 50 ps took as many iterations as 30 ps, the rejected
steps making up the difference, and put the SR edges 8 ps late on average, so
30 ps stays.

The check against the 20 ps deck, asked at <= 0.3 mV for the samples and
<= 0.5 mV for the eye figures, is met at ss_hot for the eyes and missed
elsewhere: each instant sits on the firing slicer's kickback, where the node
moves up to 0.5 mV a ps, and the 20 ps deck's own interpolated samples lie
up to 2.3 mV off a 10 ps reference (1.2 mV rms at tt). The new samples lie
nearer that reference (0.41 mV rms at tt, 0.50 at ss_hot), so the 0.3 mV bar
is finer than the 20 ps deck's own accuracy (pending `budget-lane_samples`).
Design-time `signoff sim` runs of the old deck (commit b0d4f10, today's deck
writing its samples) and the new (commit 5583e65), with a 10 ps reference
deck beside them; new minus old:

| figure | tt | ss_hot |
|---|---|---|
| largest sample move, 151 common samples (rms) | 1.94 mV (0.88) | 0.81 mV (0.19) |
| samples against the 10 ps reference, rms: old / new | 1.22 / 0.41 mV | 0.51 / 0.50 mV |
| smallest eye height | -0.99 mV (old +1.09, new +0.11 off the reference) | -0.02 mV |
| eye at the thresholds, phase 0 / 1 / 2 / 3 | -1.69 / -1.11 / +0.44 / +0.62 mV | +0.13 / -0.39 / +0.04 / -0.13 mV |
| level fit L0..L3 | +1.19 / +0.61 / -0.30 / -0.84 mV | +0.03 / +0.20 / +0.14 / +0.10 mV |
| middle-eye width | -0.006 UI (one 5 ps scan step) | -0.006 UI |
| latency, energy | 0 ns, +0.00002 pJ/bit | 0 ns, +0.00009 pJ/bit |
| symbols checked / errors | 136 -> 128 / 0 | 136 -> 128 / 0 |
| transient CPU at the same load (iterations) | 673 -> 568 s, -15.6 % (48,990 -> 41,781) | 627 -> 550 s, -12.3 % (47,285 -> 40,621) |

## The CTLE's layout

`layout/ctle.py` places the kit's PCells (made through `$PYTHON_EXE`'s klayout
module) and wires them with gdstk; `make layout` writes
`build/layout/ctle.gds`, `make layout-plot` the plot below. The twelve tail
units and the bias diode form one common-centroid array at the bottom, with
the two level-shift sinks beside the diode; above it the input pair (2 x 2
units of 20 fingers, common centroid, dummies at the row ends, its own tie
ring), Rs and the twelve load strips in a common-centroid order. Cs (32 um
square) sits straight on the sources' straps; Cf1, Cx and Cf2 stand in a row
above it on the drain straps, and outn crosses the top of the cell on
TopMetal1. A substrate ring is vss; every port is labelled on metal in the
top cell. The row is anchored to the drain straps and a Metal5 strip runs down
Cs's edge to its bottom plate, so that the planted fault ctle_cap_units (a
smaller Cs) draws the same circuit: its copy is DRC and LVS clean.

| figure | value | run |
|---|---|---|
| area | 17,025 um2 (147.0 x 115.8 um) | [CI] `signoff/ctle.toml` |
| extracted wiring capacitance | 827 fF (about 75 fF on each drain) | [CI] `signoff/ctle.toml` |
| DRC, LVS | clean | [CI] `signoff/ctle.toml` |
| peaking on the extraction | 6.99 / 7.45 / 6.44 dB at 1.62 / 1.38 / 1.87 GHz | [CI] `signoff/ctle.toml` |
| layout fault `layout_ctle` (one tail unit left out) | caught by LVS | [CI], faults 2 of 2 |
| fault `ctle_cap_units` (Cs at a tenth, schematic and layout) | caught by ctle_peaking (1.22 / 1.63 / 0.78 dB on the copy); in the lane's configuration by model_eye | [CI], both configurations |

The lane benches simulate a compact form of the extraction
(`layout/ctle_extracted.py`, `make extracted`): signoff's extraction of the
GDS with the fingers of each array merged into one device, drain and source
named as in the schematic, every capacitor kept; LVS matches it to the
schematic. It peaks about 0.3 dB higher than signoff's finger-level
extraction (the kit divides a device's outer fringe capacitance by its
finger count, so Magic's single fingers carry more of it): 7.23 / 7.68 /
6.69 dB at tt / ss_hot / ff_cold against 6.96 / 7.42 / 6.41 dB (design-time
runs of this issue).

![the CTLE's layout](plots/ctle_layout.png)

## Blocks: budgets and figures

tt / ss_hot / ff_cold unless marked. A budget missed is marked **miss** and
stands in `signoff/pending`.

| block | budget (the architecture, section 2) | measured | run |
|---|---|---|---|
| term | 88..113 ohm over corners; return loss >= 10 dB | 100 / 109 / 91.5 ohm; return loss >= 16.6 dB with the CTLE input | deck term_rl |
| ctle | DC -6 +-1 dB | -6.53 / -6.66 / -6.42 dB extracted (schematic -6.53 at tt) | [CI] `signoff/ctle.toml`; deck ctle_block_ac |
| ctle | peaking 6..8 dB (locked row ctle_peaking, on the extraction); peak at 1.5..1.8 GHz; 3.5..5 dB at 625 MHz | 6.99 / 7.45 / 6.44 dB; peak at 1.62 / **1.38** / **1.87** GHz, boost at 625 MHz 4.62 / **5.72** / **3.39** dB (extracted) | [CI] `signoff/ctle.toml`; deck ctle_block_ac |
| ctle | <= 1 % compression at the real peak at ss_hot, <= 3 % at -40 C | **1.18 %** at ss_hot and **3.19 %** at ss, -40 C, 1.14 V (0.45 V pad peak); 2.2..2.7 % at -40 C elsewhere | [CI] afe_temp and design-time afe_temp runs |
| ctle, gain1, gain2 | input pair VDS - VDSsat >= 0.05 V at the outer peak, -40 and 105 C, every process, 1.14 and 1.26 V | **miss**: CTLE -0.040 V (ff, 105 C, 1.14 V) and 0.011 V (tt, 1.14 V); gain2 0.0096 V (ff, 105 C, 1.26 V, shelf shorted); ss 0.066 V; gain1 >= 0.070 V | [CI] afe_temp, row saturation_margin |
| ctle, gain1, gain2 | tail VDS >= 0.2 V | **miss**: the CTLE's 0.193 V at ss, -40 C; tt 0.232, ff 0.270 V | [CI] afe_temp |
| gain | in band about +1 dB each plus the shelf's depth | gain1 +3.07 / +3.11 / +3.14 dB in band (DC 0.00 / +0.10 / +0.03), gain2 +2.46 / +2.60 / +2.49 dB | decks gain_ac, gain_comp (design-time) |
| gain | gm R_s >= 3 (R_s in band) | gain1 3.10 / 3.12 / 3.07, gain2 3.05 / 3.01 / 3.06 | deck gain_comp (design-time) |
| gain | bandwidth >= 1.5 GHz on its real load | gain1 1.70 / 1.72 / 1.69 GHz, gain2 2.13 / 1.93 / 2.34 GHz | deck gain_ac (design-time) |
| gain | <= 1 % compression at the real peak at ss_hot, <= 2 % at -40 C | gain1 0.71 % / 0.98 % (ff_cold); **miss** gain2 1.53 % / 2.30 % (ff_cold), 3.32 % at ss, -40 C | deck gain_comp, shelf shorted (design-time) |
| gain | steering range >= 2.5 x its real peak at -40 C | **miss**: gain1 2.06 x, gain2 1.48 x | deck gain_comp (design-time) |
| AFE | midband gain spread over -40..105 C <= 1 dB (plan), <= 2 dB (gain_temp) | 0.24 / 0.25 / 0.35 dB (worst of both supply ends) | [CI] afe_temp |
| AFE | static level ratio >= 0.90 at -40 and 105 C, both supply ends, in band | least 0.949 / 0.936 / 0.949 | [CI] afe_temp |
| AFE | L3 moves <= 3 % from 25 C to either end | up to **3.18 / 3.00 / 3.98** % | [CI] afe_temp |
| AFE | pad-referred noise of AFE and slicer <= 1 mV rms (DR-12) | **miss**: 1.42 / 1.13 / 1.66 mV (worst of both supply ends) | [CI] afe_temp |
| tbias | law about 0.85..0.92 / 1 / 1.08..1.19 at -40 / 25 / 105 C | 0.884 / 1 / 1.149 (tt), 0.888 / 1 / 1.143 (ss), 0.879 / 1 / 1.154 (ff) | deck tbias_dc |
| tbias | iref x R_rppd flat within 0.5 % | 0.18..0.44 % | deck tbias_dc |
| tbias | vcm 0.95 +-0.03 V, +-0.6 mA | 0.947..0.957 V at the locked corners; **miss** at the other supply ends: 0.886..1.015 V | deck tbias_dc |
| tbias | vcmo = gain2's output CM | -0.2..+1.9 mV with the replica at gain2's earlier 32 um pair; the replica now follows the 40 um pair (4.44 um), not rerun | design-time deck afe_static |
| tbias | 0.4 mA; start from en <= 1 us | 0.37 mA; <= 0.45 us | decks tbias_dc, tbias_start |
| slicer | trim step 1.8..2.7 mV over the input CM range (0.85..1.15 V), at references 0, +-187 and +-300 mV, at 25 C and the corner's temperature | **miss**: 2.54..4.87 / 1.98..4.32 / 2.89..5.68 mV | [CI] slicer_trim; the section on the slicer's offset gives each reference |
| slicer | trim range >= +-55 mV, the same conditions | 73.2 / 58.2 / 83.1 mV | as above |
| slicer | decision <= 350 ps at 5 mV, ss_hot | **528** ps at ss_hot; tt 362, ff_cold 254 ps (506 / 348 / 246 on the 8 x 0.13 um pairs) | deck slicer_decision, design-time runs of 7014d84 |
| slicer | noise <= 0.5 mV rms | **miss**: 1.37 / 1.78 / 1.07 mV | deck slicer_noise, the same runs |
| slicer | untrimmed offset sigma <= 12 mV | **14.00 / 12.51 / 15.96** mV over 30 mismatch samples a corner; **12.55** / 11.24 / **14.31** over 300 | slicer_cal, CI run of 60768fd; `make offset-run` of 7014d84 |
| slicer | kickback <= 5 mV | 2.5 / 1.5 / 3.6 mV at 50 mV; input CM 17.0 / 15.6 / 18.8 mV | deck slicer_kickback, design-time runs of 7014d84 |
| slicer | 35 uW | **miss**: 67 / 62 / 74 uW (its clock pin another 71 / 62 / 83 uW) | deck slicer_power, design-time runs of 7014d84 |
| clkbuf | delay <= 150 ps, 20-80 % edge <= 40 ps, skew <= 10 ps, 0.2 mW (100 ohm, 50 ps source) | 96 / 120 / 78 ps; 29.7 / 39.2 / 23.8 ps; < 0.2 ps; **miss** 736 / 640 / 854 uW with four slicers | deck clkbuf_load, design-time runs of 7014d84 |
| DACs | LSB 8 / 4 / 10 mV | outer 8.10 / 7.67 / 8.56; mid 4.05 / 3.84 / 4.28; roam 10.13 / 9.58 / 10.70 mV (they follow vdd, as training at the corner's supply expects) | deck dac_temp |
| DACs | INL <= 0.5 LSB; zero 0 +-0.5 mV | nominal < 0.004 LSB; over 30 mismatch samples at tt <= 0.20 LSB (roam); zero < 1e-6 mV | [bench dac_match tt], an operating point at every code then; the bench now builds every code from the bit weights (`inl_*_superposed_lsb`, within 0.005 LSB of the all-code figures on four samples) |
| DACs | gain ratio to the roaming DAC within 2 % | nominal <= 0.08 %; 30 samples at tt: worst 1.44 %, mean 0.60 % | [bench dac_match], row dac_gain_match |
| DACs | output at a fixed code within 2 % over -40..105 C | 0.18 / 0.06 / 0.44 % | [CI] afe_temp, row dac_drift |
| DACs | CM within +-10 mV of the AFE output CM over -40..105 C | 2.07 / 2.66 / 2.61 mV; 4.4 mV at ff 1.14 V | [CI] afe_temp, row dac_cm |
| DACs | threshold-to-level ratio spread within 5 % | 2.44 / 2.33 / 3.38 % | [CI] afe_temp |
| DACs | kickback <= 5 mV (1 fC a slicer pin) | <= 4.17 mV | deck dac_settle |
| DACs | 0.3 mA each | 145..220 uA | deck dac_temp |

The gain stages' own section above gives their shelf and the level plan.

## Linear range of the gain stages (DR-15, DR-28)

Three ways to raise the gain stages' linear range within the saturation
margin were simulated in the first session of this issue (design-time runs;
the scratch harness is not committed), on the first CTLE. The level shift was
kept; with the redesigned CTLE's 0.19 V drop it shrank to 0.10 V (547 ohm into
a 0.19 mA sink), so that gain1's input CM stays near 0.90 V (tt, 25 C).

| option | set-up | level ratio | compression at the 0.30 V peak | least pair margin |
|---|---|---|---|---|
| common-mode step only | gain drop 0.234 V, pair 28 um a unit | 0.94..0.98 | gain1 1.8..3.9 %, gain2 2.3..5.7 % | gain1 -0.035 V (ff, 105 C, 1.14 V) |
| step, narrower pair | drop 0.225 V, pair 20 um | down to 0.919 | gain1 2.7..5.9 %, gain2 3.2..8.6 % | gain1 0.002 V |
| bleeders in the loads | PMOS bleeders carry a third of the half current; R_L and R_s x 1.5 | | gain1 3.9..6.2 %, gain2 5.2..9.2 % (the bleeder falls into triode on the rising side) | |
| **level shift at the CTLE output** (kept) | 550 ohm rppd into a shaped 0.25 mA sink, 0.14 V; gains take 0.27..0.28 V drops | 0.926..0.975 | gain1 0.59..1.81 %, gain2 1.12..3.43 % | gain1 and gain2 >= 0.069 V |

## Attempts on the missed budgets

Each attempt is a design-time run of the committed deck or bench named, or of
an edited copy of it (edited copies are not committed and say so), in the
session named. Best figure first.

- **CTLE saturation margin at 1.14 V, 105 C (0.05 V): best 0.033 V at ff, not kept; built -0.040 V (ff) and 0.011 V (tt).** First session of issue 7: (1) pair 400 um, 0.15 V drop: -0.027 V; (2) pair 300 um, 0.136 V drop: +0.006 V; (3) pair 220 um, 71 ohm loads: +0.033 V, but the level ratio at ss, -40 C fell to 0.907 and the ff peaking to 5.57 dB. Second session: (4) 1.5 x the drop for the linear range, pair 300 um: -0.074 V; (5) pair 200 um: -0.056 V; (6) the level shift's sink 0.25 -> 0.19 mA: -0.050 V. This issue (plain static deck at its 0.40 V peak): (7) sink x3 with Rl 1.17 kohm, built: -0.040 V; (8) loads 108 ohm and Rs 316 ohm: -0.024 V, compression 1.09 % at ss_hot and 2.90 % at ss, -40 C; (9) loads 101 ohm and Rs 290 ohm: -0.012 V, 1.34 % and 3.57 %. The gate rides at 0.98 + 0.225 V at ff hot, above the 1.14 V supply; every millivolt of drop saved costs linear range at the same DC gain.
- **gain2 compression (1 % at ss_hot, 2 % at -40 C): best 1.37 % / 2.30 % (the earlier 32 um pair at +0.8 dB); built 1.53 % / 2.30 % (deck gain_comp, 40 um pair at +2.5 dB in band for the shelf's depth).** The four linear-range options above; gain1 meets both.
- **Steering range (2.5 x): best 2.06 x (gain1), gain2 1.48 x (deck gain_comp, this issue).** It needs about 0.37 V of drop, beyond the tails at ss, -40 C, 1.14 V and the pairs' margins; bleeders made compression worse.
- **CTLE compression (1 % at ss_hot, 3 % at -40 C): 1.18 % at ss_hot, 3.19 % at ss, -40 C, 1.14 V (afe_temp, 0.45 V pad peak).** The first session's 3.4 % / 5.8 % were held by the margin; issue 7 took the drop to 0.19 V; the attempts (8) and (9) on the margin above trade the other way.
- **Trim step (1.8..2.7 mV) at references 0, +-187 and +-300 mV, at 25 C and the corner's temperature (since issue 22): step 1.98..5.68 mV (CI run of 60768fd); the range (58.2 mV at least) holds since the 6 x 0.18 um pairs of issue 33.** At reference 0 and the corner's temperature alone the step was 1.94..3.56 mV (CI run of fc79647, the earlier tails). (1) current-source tails: the step's rise over input CM fell only from 1.26 x to 1.23 x; (2) trim capacitors on the latch nodes: 3.3 x over CM; (3) unit 0.18 -> 0.185 um: centres the range, not the step; the trims in series with the reference (next item). One capacitive unit spans 2.9 x over these conditions against the window's 1.5 x.
- **A trim whose weight does not depend on the reference (DR-38, DR-43): not reached; the capacitor trim stays.** The capacitor trim's step grows with the reference pair's steering: 2.32 -> 3.00 -> 4.39 mV from 0 to 187 to 300 mV at tt, 0.85 V CM. Three attempts at a trim in series with the reference gates (a resistor R_T in each gate's line, binary currents from the flat DAC bias through it; design-time runs of commits 02596c2..934a98c, kept in the history by d1aa05b and not taken): (1) a sink on one gate, R_T 8.8 kohm: 2.17 -> 2.54 / 1.73 mV at +187 mV (each tail follows its pair's CM); (2) standing sinks on both gates, a constant CM drop: -16 % at 187 mV and -20 % at 300 mV, the threshold 23..44 mV off; (3) CM-neutral banks, one gate lowered and the other raised, R_T 4.4 kohm, 0.256 uA units, every unit always running and steered: within 3.1 % from 0 to +-187 mV at 0.85 V CM (tt) and -5.9 % at +-300 mV (ss, 105 C), but at 1.00 and 1.15 V CM the raised gate sits within 0.1 V of vdd or above it and the step collapses (-20..-69 %); its trimmed offset at ss_hot was 14.16 mV over 30 samples (the capacitor trim's 12.40), slicer_cal cost 58..74 CPU-s a sample and slicer_trim 16..33 minutes of wall. The budget of a step within +-5 % of its zero-reference value is withdrawn (DR-46); the step's own limits are judged at the references (item above).
- **Slicer decision (350 ps at ss_hot): 528 ps, best 497 ps.** Tails 10 x 0.52 um since issue 22 (the offset at +-187 mV; 497 ps on 5 x 0.26 um), pairs 6 x 0.18 um with finger capacitors since issue 33 (the offset at +-187 mV; 506 ps on 8 x 0.13 um), latch NMOS 3 x 0.2 um (sigma), reset PMOS 0.5 um (hysteresis); the first lane's three attempts stand (best 494 ps).
- **Slicer noise (0.5 mV): 1.07..1.78 mV (1.04..1.74 on the 8 x 0.13 um pairs);** the first lane's three attempts stand (best 1.00 mV at tt).
- **Slicer offset sigma (12 mV): 14.00 / 12.51 / 15.96 mV over 30 samples a corner (CI run of 60768fd), 12.55 / 11.24 / 14.31 mV over 300 (`make offset-run` of 7014d84): missed.** Latch NMOS 3 x 0.2 um took tt from 21.4 to 15.9 mV on the same samples; tails 5 x 0.26 um, then 10 x 0.52 um (issue 22), which hardly moved it: the input pair and the latch set it. The kickback return's capacitors changed every device's draw but add no offset of their own (the section on the slicer's offset).
- **Slicer power (35 uW): 62..74 uW;** no attempt on power itself. The clock buffers' 0.2 mW: 640..854 uW with four slicer clock pins; the four slicers' clock alone draws 4 x 62..83 uW.
- **vcm at the supply ends off the locked pairings: 0.886..1.015 V.** Process and supply cancel only at the locked corners; a real reference (a diode bandgap) is not built.
- **Trimmed offset (12 mV): met, 8.40 / 8.01 / 8.79 mV over 30 samples a corner (tt / ss_hot / ff_cold, CI run of 60768fd) and 11.52 / 11.52 / 11.91 mV over 300 (`make offset-run` of 7014d84), with the slicer driven as in the lane and its kickback returned.** Driven so, the slicer without the charge return missed at every corner (18.16 / 20.51 / 22.46 mV). The tails are 10 x 0.52 um for the tails' term at the references (issue 22), the pairs 6 x 0.18 um for their linearity there (issue 33: the 8 x 0.13 um pairs reached 16.21 mV over 300 samples at ss_hot).
- **Eye height at ss_hot (60 mV): met by issue 14's equaliser, 108.4 mV (CI run of a535ae5; 106.2 mV in that of c20def4).** Before it: best 54.3 mV, built 50.4 mV on the extraction; the three attempts of issue 7 (gains at +1.6 dB against the level-plan guard, gains at +1.0 dB, the zero capacitor's size and series resistor) could not move a mid-band shelf's ISI, which the equaliser's reshape removed.
- **The model's own eye (60 mV): met, 101.9 / 103.8 / 85.1 mV (CI run of a535ae5, the slicers' dip in the model and the codes tracked;** 107.8 / 114.6 / 94.0 mV in the CI run of c20def4, 51.8 / 30.7 / 44.3 mV on the first equaliser).
- **Model against transistors (20 %): met at every corner, 1.1 / 0.4 / 0.3 % (CI run of a535ae5).** (1) pulses with the clocks running at L2 (DR-20): 84 % at tt; (2) the large-signal correction: 20.0 / 26.7 / 16.2 %; (3) the CTLE no longer saturating (issue 7); (4) 80 UI pulses (issue 14): 11.9 / 9.0 / 8.1 %; (5) the slicers' dip at the instant (issue 15).
- **The model's eye at the thresholds against the transistors' (threshold_eye_match, 20 %): met, 4.30 / 2.00 / 0.28 % (CI run of a535ae5); 24.2 / 32.9 / 37.1 % in the CI run of c20def4.** Cause: the evaluating slicers' dip on their shared input at the instant (6.0..7.4 %), which the PHASE 0 pulse deck carried at PHASE 0's instants only. (1) The dip's depth from the clocked against the unclocked pulse, folded into the static curve (design-time lane runs of 23378f5 and e30d015: 1.81 % at ss_hot, 2.23 % at tt, 0.37 % at ff_cold); (2) the clocked head cut to 8 UI on the same model (19e7f8b: 1.86 % at ss_hot), kept.

## Long runs and margins

These runs are of the cells before this issue's equaliser (the first CTLE, no shelf) and were not rerun on the reshaped AFE; they stand as the record of that design.

These runs are outside CI (`make long-runs`, `bench/long_runs.py`, committed in 4f81700). Each corner's lane model comes from that corner's `blocks` run, read back deck by deck with the codes it trained; on it run a time-domain model of 2^20 symbols, with the specification's noise and jitter and with the measured noise, and a PHASE margin scan; the transistor lane at tt runs at five PHASE offsets. The figures are from runs of this session on the cells of commit 9829f3c, that is on the CTLE's schematic (before the lanes moved to its extraction), with the model's jitter kernel then cut at +-5 sigma (now +-8: at tt the statistical SER rises from 1e-18.5 to 1e-17.2, at ff_cold from 1e-11.38 to 1e-11.34, ss_hot unchanged, the same model recomputed on the same pulses).

### Symbol error rate

The symbols are one stretch of PRBS31 (x^31 + x^28 + 1, from state 0x2F1A3C5D), two bits a symbol, Gray PAM4. Each symbol gets its own draw of 8 ps rms random jitter, and the pulse is read at the jittered instant. Each slicer gets its own Gaussian noise draw. Each phase decides at its trained thresholds through the AFE's static curve. The seed is 20261220 plus the corner's index. The run's SER figures are estimates and were not measured: **tail fit** extrapolates a Gaussian tail, fitted on the Q scale to the lowest 1e-4..1e-3 of each eye's inner margins, down to zero margin; **mean Q** averages the noise tail over the run's noise-free margins. The statistical SER is link.ser's.

| Corner | Noise at the slicer, mV rms | Errors in 2^20 symbols | SER estimate, tail fit | SER estimate, mean Q | Statistical SER |
|---|---|---|---|---|---|
| tt, 25 C | 1.10 (1 mV at the pad) | 0 | 1e-14.8 | 1e-70.9 | 1e-18.5 |
| tt, 25 C | 1.28 (measured) | 0 | 1e-14.5 | 1e-53.6 | 1e-17.9 |
| ss_hot, 105 C | 1.19 (1 mV at the pad) | 0 | 1e-10.3 | 1e-24.3 | 1e-13.5 |
| ss_hot, 105 C | 1.28 (measured) | 0 | 1e-10.2 | 1e-22.1 | 1e-13.2 |
| ff_cold, -40 C | 1.02 (1 mV at the pad) | 0 | 1e-10.3 | 1e-34.7 | 1e-11.4 |
| ff_cold, -40 C | 1.27 (measured) | 0 | 1e-10.2 | 1e-25.2 | 1e-11.1 |

The bathtub uses the same run, stepped over ±0.5 UI in 25 ps steps. Wherever the run counts 100 errors or more (23 to 26 offsets per corner), the counted rate matches link.bathtub within 0.07 decades. Near the centre, 2^20 symbols cannot settle an SER near 1e-12. The tail fit comes out 1 to 4 decades above the statistical SER and mean Q far below it, because the rare ISI patterns that set the statistical figure never occur in the run. The specification's noise still misses the ser_model row (1e-12) at ff_cold, as the `blocks` run already showed. The statistical bathtub stays below 1e-12 over -15..+55 ps at tt, -20..+5 ps at ss_hot and +5..+35 ps at ff_cold.

### PHASE margin scan

The scan moves PHASE from the trained code by -12 to +12 codes (25 ps each) and keeps the trained codes. The pattern eye is PRBS7Q with no noise. The statistical eye is taken at 1e-12 with 1 mV rms at the pad and 8 ps rms jitter. Each figure is the smallest of the three eyes. The timing margin is the PHASE shift at which the eye falls to 60 mV or to 0, interpolated, early side first.

| | Eye at the trained PHASE, pattern / statistical (mV) | Pattern eye to 60 mV (ps) | Pattern eye to 0 (ps) | Statistical eye to 0 (ps) |
|---|---|---|---|---|
| tt model (PHASE 17) | 64.0 / 16.2 | -11, +61 | -99, +267 | -23, +157 |
| ss_hot model (PHASE 18) | 58.2 / 19.3 | below 60 mV at the trained PHASE | -101, +208 | -35, +95 |
| ff_cold model (PHASE 16) | 63.3 / 8.8 | -10, +85 | -100, beyond +300 | -13, +188 |
| tt transistor lane | 57.5 / – | below 60 mV at the trained PHASE | -95, beyond +200 | – |

| Offset (codes) | -8 | -4 | 0 | +4 | +8 |
|---|---|---|---|---|---|
| Transistor lane at tt, pattern eye (mV) | -91.1 | -2.7 | 57.5 | 41.5 | 22.9 |
| Model at tt, pattern eye (mV) | -100.1 | -1.0 | 64.0 | 54.9 | 34.6 |
| Transistor lane, errors / checked symbols | 41 / 104 | 12 / 120 | 0 / 136 | 0 / 136 | 0 / 136 |

The eye closes about 100 ps early at every corner and much later on the late side. On the late side the transistor eye falls faster than the model's: 41.5 against 54.9 mV at +4 codes, 22.9 against 34.6 mV at +8. At no PHASE does the statistical eye at 1e-12 reach 60 mV.

Plots: doc/plots/ser_longrun.png (bathtubs), doc/plots/phase_scan.png (scan).

### Commands

```
make layout
signoff sim signoff/lilpamrx.toml lane --corner tt        # tt: lane and blocks, offset 0
signoff sim signoff/lilpamrx.toml blocks --corner ss_hot
signoff sim signoff/lilpamrx.toml blocks --corner ff_cold --out build/signoff/long_ff_cold
# N = -8, -4, 4, 8, with the tt run's SIGNOFF_* environment (signoff sim passes no options)
python3 bench/lane.py lane --phase-offset N --work build/long_runs/lane_tt_pN
python3 bench/long_runs.py --no-lane --blocks tt=build/signoff/lilpamrx.sim.lane/spec/lane/tt \
    --blocks ss_hot=build/signoff/lilpamrx.sim.blocks/spec/blocks/ss_hot \
    --blocks ff_cold=build/signoff/long_ff_cold/spec/blocks/ff_cold
python3 bench/long_runs.py --replot --lane 0=build/signoff/lilpamrx.sim.lane/spec/lane/tt --plots
```

`make long-runs` does all of this in one step (`python3 bench/long_runs.py --plots`). It takes about 135 CPU-minutes. Each blocks run takes about 11, each lane run 19 to 21, and the model part 11.

## Node common modes and VDS (DR-2)

This table is of the cells before this issue's equaliser (not rerun in this
form); the CTLE's DC circuit is unchanged by the reshape, gain2's pair and
R_s changed. The CI runs of c20def4 and a535ae5 print the least margins: CTLE pair
0.062 V at tt, 25 C and -0.040 V at ff, 105 C, 1.14 V, gain2's pair 0.0096 V
at ff, 105 C, 1.26 V, least tail VDS 0.193 V (ss, -40 C); every temperature
is in its `afe_temp.csv`.

The AFE, its bias and the DACs at each process and its corner supply, at
-40, 25 and 105 C, from `afe_temp` (`signoff sim` runs of 17:13..17:27 UTC on
the committed design of 1ca9173, schematic CTLE; every temperature is in the
run's `afe_temp.csv`). Volts unless marked; margins at the outer peak (0.45 V
at the pads, pad CM 0.92 and 0.98 V). The CI run of b24fe06, on the CTLE's
compact extraction, reads the same where it prints the same figures (CTLE
tails 2.99 / 2.57 / 3.51 mA at 25 C, least tail VDS 0.193 V at ss, least
pair margin -0.050 V at ff, 1.14 V).

| | tt -40 | tt 25 | tt 105 | ss -40 | ss 25 | ss 105 | ff -40 | ff 25 | ff 105 |
|---|---|---|---|---|---|---|---|---|---|
| vcm | .951 | .950 | .948 | .956 | .953 | .948 | .948 | .949 | .949 |
| vcmo | .967 | .932 | .887 | .925 | .893 | .849 | 1.008 | .973 | .926 |
| CTLE / g1 / g2 output CM | .937/.959/.967 | .902/.924/.933 | .857/.877/.889 | .892/.919/.926 | .858/.886/.894 | .815/.841/.851 | .982/.998/1.008 | .946/.962/.973 | .899/.914/.927 |
| source nodes CTLE / g1 / g2 | .390/.393/.390 | .414/.389/.384 | .443/.382/.374 | .350/.313/.317 | .372/.309/.311 | .401/.304/.302 | .431/.473/.464 | .455/.467/.456 | .484/.457/.444 |
| tails, mA, CTLE / g1 / g2 | 2.60/1.64/2.05 | 2.99/1.87/2.33 | 3.49/2.15/2.68 | 2.22/1.37/1.72 | 2.57/1.56/1.96 | 3.00/1.81/2.27 | 3.05/1.97/2.45 | 3.51/2.23/2.77 | 4.08/2.55/3.18 |
| tail VDS at the peak | .232/.334/.332 | .252/.331/.326 | .280/.327/.317 | .193/.253/.258 | .210/.249/.251 | .237/.247/.244 | .271/.414/.406 | .291/.409/.397 | .319/.402/.387 |
| tail VDS - VDSsat | .110/.212/.210 | .098/.177/.172 | .082/.129/.119 | .074/.135/.140 | .061/.100/.101 | .045/.055/.051 | .145/.289/.280 | .133/.251/.239 | .115/.198/.183 |
| pair VDS - VDSsat | .199/.254/.241 | .134/.204/.194 | .051/.144/.140 | .196/.302/.278 | .136/.255/.234 | .056/.194/.180 | .200/.204/.194 | .135/.156/.149 | .051/.098/.098 |
| supply, mA (AFE, bias, DACs) | 7.45 | 8.47 | 9.76 | 6.46 | 7.27 | 8.31 | 8.74 | 10.01 | 11.56 |

## Crossed corners (issue 2)

`make crossed` (outside CI) runs `afe_temp`, `slicer_trim`, `dac_match` and
the clock-buffer and termination decks at four crossings that the locked
corners leave out: ss at -40 C and 1.14 V with wcs passives (ss_cold), ff at
105 C and 1.14 V with bcs passives (ff_hot_low), ss at 105 C and 1.14 V with
bcs passives (ss_passive_bcs), and ff at -40 C and 1.26 V with wcs passives
(ff_passive_wcs). Its last run, 15:26..15:56 UTC on the committed cells of
this issue (schematic CTLE: the script reads `cells/`), fails 12 of 88
entries; the rest pass (static level ratio 0.965..0.985, gain spread
<= 0.22 dB, DAC drift <= 0.53 %, clock buffer, termination, `dac_match`).
The table is `build/crossed/table.md` of that run.

| case | failing entry | value | limit | where it stands |
|---|---|---|---|---|
| ss_cold | tail VDS, least (CTLE) | 0.193 V | >= 0.2 V | pending `budget-tail_vds` |
| ss_cold | slicer trim step least / range | 1.50 / 44.4 mV | >= 1.8 / >= 55 mV | pending `budget-slicer_trim_crossed` |
| ff_hot_low | CTLE pair saturation margin | -0.050 V | >= 0.05 V | the same case is judged inside the ff_cold corner at 1.14 V: pending `lilpamrx:spec:saturation_margin` |
| ff_hot_low | pad-referred noise | 1.42 mV | <= 1 mV | pending `budget-pad_noise` |
| ff_hot_low | largest trim step | 3.63 mV | <= 2.7 mV | pending `budget-slicer_trim_crossed` |
| ss_passive_bcs | DAC CM error | 11.3 mV | <= 10 mV | pending `budget-dac_cm_crossed` |
| ss_passive_bcs | tail VDS, least (CTLE) | 0.179 V | >= 0.2 V | pending `budget-tail_vds` |
| ss_passive_bcs | pad-referred noise | 1.08 mV | <= 1 mV | pending `budget-pad_noise` |
| ss_passive_bcs | slicer trim range | 54.5 mV | >= 55 mV | pending `budget-slicer_trim_crossed` |
| ff_passive_wcs | pad-referred noise | 1.31 mV | <= 1 mV | pending `budget-pad_noise` |
| ff_passive_wcs | largest trim step | 3.63 mV | <= 2.7 mV | pending `budget-slicer_trim_crossed` |

The earlier run (10:10..10:17 UTC, on the first CTLE) failed 9 entries: the
same trim, noise and DAC CM entries, and the CTLE's margin at ff_hot_low at
0.006 V; the larger CTLE drop added the two tail VDS entries and moved the
margin to -0.050 V.

## The logic's flow

The `flow` bench (`bench/flow.py`, `flow/config.mk`, `flow/constraint.sdc`,
`flow/fill.json`; `make flow` outside the sign-off run) takes rx_top through
the kit's stock OpenROAD flow on 4 threads, repairing at the slow and fast
libraries, then times the routed layout at each (the flow's extraction, RC
+11 % and -11 %), fills Activ and GatPoly with the kit's filler, and runs the
kit's KLayout DRC (its full rule set, deep mode) and LVS (flat mode, on a
copy without the leaf cells' own pin labels) side by side. The clocks
ph0..ph3 are one related group at 3.175 ns (25 ps short for the PHASE step),
clk_w at 6.35 ns, 5 % derates; the slicer outputs arrive 0..0.5 ns after their
own phase's edge, the code ports within the word that issues them.

Synthesis runs at the word clock's period with area recovery (only rx_retime
runs on the phases); utilisation 35 %, placement density 0.50 and a site of
padding either side of each cell keep a routing pass near 2.4 minutes (7.4 at
55 %); global routing holds back capacity on Metal2..5 for the metal fill,
whose rules (`flow/fill.json`) place smaller shapes at the kit's least
spacings, over the whole die and clear of the ports' shapes (`flow/die_fill.tcl`,
in place of the flow's own fill, which covers only the core). Decap cells
(decap_4) go into every other row before detailed routing and are locked
(`flow/decaps.tcl`): they bring Activ to 36.6 %; in three rows of four they
also made the kit's extra-rules deck 70 % slower, as its latch-up rules grow
every contact step by step. After routing the fillers are the kit's fill
cells, the wide ones carrying dummy Activ. The kit's filler fills only inside
a seal ring's hole, so the bench draws a temporary frame about the die for it
and removes it after.

The timing script reports setup and hold at both libraries, and the bench
takes the worse of each. It prints no figure, and fails, when the timer finds
no constrained path ("No paths found", or OpenSTA's 1e39 for a slack: any
slack beyond +-1e3 ns), or when `check_setup -unconstrained_endpoints` names
an endpoint (DR-54; `tests/test_flow.py` reads three short recorded logs: no
path, one unconstrained endpoint, a normal run). That check found bias_ok's
synchroniser unconstrained: bias_ok had its bound but no input delay, so its
arrival carried no clock; it now has an input delay on clk_w under the bound.
Max slew, capacitance and fanout violations at both libraries are counted as
`electrical_violations` (row flow_electrical). OpenROAD 26Q2 crashes on the
fanout count unless `report_check_types -max_fanout` runs first, so the
script runs it first.

In the CI run of cd1986f (the flow started 16 s into CI, beside the lanes; the same layout and figures as in those of fc79647 and 448e52c):

| figure | value | row |
|---|---|---|
| instances, cell area, die | 9,248 and 11,471 decaps; 136,953 um2; 609.9 x 609.9 um | |
| setup slack, worse of slow (+0.224) and fast (+0.956) | +0.224 ns | flow_setup, met |
| hold slack, worse of slow (+0.280) and fast (+0.112) | +0.112 ns | flow_hold, met |
| max slew, capacitance and fanout violations | 0 | flow_electrical, met |
| the kit's DRC markers (full rule set) | 0; densities Activ 36.6, GatPoly 25.6, Metal1 47.8, Metal2 38.0, Metal3 43.5, Metal4 50.9, Metal5 52.4, TopMetal1 37.6, TopMetal2 37.7 % | flow_drc, met |
| the kit's LVS | 0 errors (netlists match) | flow_lvs, met |
| wall / CPU | 15.2 minutes / 31.8 CPU-minutes: ORFS 7.7 (routing 4.8), the kit's filler 0.6, DRC 6.6 (its extra-rules deck on one core), LVS 2.0 beside it; 26.5 minutes / 53.2 CPU-minutes in the CI run of bce1024 on a slower day (ORFS 12.0, DRC 13.3, LVS 4.6), the same figures | against 15 / 60 (the wall pending) |

The slow and fast figures of each slack are from the design-time flow run of
299dbae (the same layout and figures; the CI run prints only the worse). In
the CI run of 5e7b13a the flow took 42.6 minutes and 106.8 CPU-minutes,
started 13 minutes in after the lanes and beside two helpers' design runs.

The densities are read from the deck's own log. In the CI run of a535ae5,
without decaps and with the flow's core-only fill, two density minimums were
missed (Activ 33.8 %, Metal2 30.6 % against 35 %) in 37.6 minutes; before
issue 15 the flow, outside CI on 2 threads, took about 70 minutes and ended
at -1.08 ns of setup slack. The attempts on the flow's time are in
`signoff/pending` (budget-flow_cost): about half of the extra-rules deck's
time is its latch-up rules' step-by-step growth (200 steps for LU.a), whose
cost follows the layout's contacts.

![the routed logic](plots/flow_logic.png)

## Energy

13.7 mW from the 1.2 V supply at tt over the checked stretch of the lane run,
all blocks and the four clock buffers included: **5.48 pJ/bit** against 10
(12.5 / 15.2 mW, 5.02 / 6.07 pJ/bit at ss_hot / ff_cold; CI run of 60768fd).
The AFE with its bias took 7.93 mA at tt, 25 C before issue 14's reshape
(deck afe_static: CTLE tails 2.99 mA and its level shift 0.38 mA, gains 1.87
and 2.33 mA, tbias 0.37 mA); the reshaped CTLE's level shift now sinks
0.19 mA; the four DACs 0.46 mA (deck dac_temp); slicers 13 x 67 uW and clock
buffers with their slicers' clock pins 4 x 736 uW (decks slicer_power,
clkbuf_load, design-time runs of 7014d84). The slicers' clock pins, with the
tails of issue 22 and the kickback return of issue 30, set most of the
buffers' power.

## Registers

APB3 slave on clk_w (156.25 MHz), 8-bit byte addresses, 32-bit data, no wait
states (PREADY high); an access to an address not listed answers PSLVERR.
A read returns the value at the end of the access's SETUP phase.
Code and trim registers read the values in use at the ports; a write stores
an override value, which replaces the logic's value while CTRL.CODE_OVR or
CTRL.TRIM_OVR is set. Time-outs count word clocks (6.4 ns). Bits not listed
read 0.

| address | name | fields | reset | access |
|---|---|---|---|---|
| 0x00 | CTRL | [0] ENABLE: run the sequencer; [1] RESTART: back to RESET (pulse, reads 0); [2] RESEED: restart the checker (pulse, reads 0); [3] CODE_OVR; [4] TRIM_OVR; [10:8] SLIP | 0 | rw |
| 0x04 | STATUS | [2:0] STATE; [6:4] CAUSE; [8] RX_VALID; [9] SEEDED (checker locked); [10] PHASE_BUSY; [11] CLAMPED (a threshold in use was clamped at its conversion, or in RUN its midpoint lies beyond the DAC's end); [12] TRIM_VALID; [19:16] RETRIES (CAL retries) | 0 | ro |
| 0x08 | PHASE | [4:0] TARGET (rw); [12:8] PORT: the PHASE port, one code a word towards TARGET (ro) | 0 | rw |
| 0x0C | CODES | [4:0] HI; [12:8] LO; [20:16] MID; [29:24] ROAM | in use after reset 20, 20, 16, 32 (read); override 0 | rw |
| 0x10 | TRIM0 | slicers 0..3 at [8j+5:8j], sign-magnitude, [8j+5] negative | 0 | rw |
| 0x14 | TRIM1 | slicers 4..7 | 0 | rw |
| 0x18 | TRIM2 | slicers 8..11 | 0 | rw |
| 0x1C | TRIM3 | slicer 12 at [5:0] | 0 | rw |
| 0x20 | CAL | [7:0] VOTES a search step (0 is stored as 1); [11:8] RETRY_MAX (0 is stored as 1); [21:16] SPREAD: trims' spread limit about their median, trim codes; [29:24] MEDIAN_LIMIT: largest median trim taken as an AFE offset, trim codes | 16, 4, 13 (30 mV), 22 (50 mV) | rw |
| 0x24 | ADAPT | [7:0] STEPS: sign-sign steps a level a round (below 16 is stored as 16); [11:8] VOTES: the second round's qualified roaming decisions a step, majority, a tie to the newest (0 is stored as 1); the first round takes 16 decisions a step | 48, 5 | rw |
| 0x28 | T_BIAS | [15:0] BIAS_WAIT time-out | 256 | rw |
| 0x2C | T_IDLE | [15:0] IDLE_CHECK time-out | 2048 | rw |
| 0x30 | T_CAL | [15:0] CAL time-out | 1024 | rw |
| 0x34 | T_ADAPT | [15:0] ADAPT time-out | 16384 | rw |
| 0x38 | CHECKED | [31:0] symbols checked (saturates) | 0 | ro |
| 0x3C | ERRORS | [31:0] symbol errors (saturates) | 0 | ro |
| 0x40 | LEVELS | level k's mean roaming code at [8k+5:8k] (k = 0..3, L0..L3) | 0 | ro |
| 0x44 | FULL_SCALE | [12:0] slicer i ended its offset search at full scale | 0 | ro |
| 0x48 | TRACK | [0] ENABLE: background adaptation in RUN; [15:8] STEPS: sign-sign steps a level a tracking pass (below 16 is stored as 16); [19:16] PERSIST: passes in a row with the midpoint more than 1/2 LSB on one side before the threshold moves one code (0 is stored as 1) | 1, 16, 3 | rw |

States: 0 RESET, 1 BIAS_WAIT, 2 IDLE_CHECK, 3 CAL, 4 CAL_CHECK (the idle
check again with the trims applied, the trims' median and spread), 5 ADAPT,
6 RUN, 7 FAULT. Causes: 0 none, 1 NOT_IDLE, 2 CAL_RANGE, 3 LEVEL_RANGE,
4 ADAPT_TIMEOUT, 5 BIAS_TIMEOUT, 6 CAL_TIMEOUT. The idle window is the
roaming slicer at +95 and -95 mV (codes 41 and 22, the nearest inside
+-100 mV), 64 samples each. After CAL the trims are discarded and IDLE_CHECK
runs again when the re-check sees a hit, when the median trim reaches
MEDIAN_LIMIT (a source parked on L2 moves every trim alike, as an AFE offset
does, but by more than the AFE's offset can), or when a slicer not at full
scale lies SPREAD or more from the median; the RETRY_MAX-th such retry ends in
FAULT NOT_IDLE. A slicer at full scale after a check that passes ends in
FAULT CAL_RANGE. Thresholds at reset are 160 / +2 / -160 mV (HI 20, MID 16,
LO 20).

In RUN, with TRACK.ENABLE set, the roaming slicer goes on walking the four
levels as in the second round (qualified decisions, majority of ADAPT.VOTES),
TRACK.STEPS steps a level, each walk starting at the level's last mean. After
each pass over the four levels the midpoints are computed; a threshold moves
one code towards its midpoint when the midpoint has lain more than 1/2 LSB of
that DAC from it on the same side for TRACK.PERSIST passes in a row. RX_VALID
is untouched by it. A pass in which a walk stepped beyond a DAC's end moves no
threshold; a walk pinned there in RUN (12 of its last 16 steps outward, or
TRACK.PERSIST such passes in a row) ends in FAULT LEVEL_RANGE with the
thresholds as they were. With TRACK.ENABLE clear the walk pauses and the
thresholds hold.
