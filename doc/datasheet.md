# lilpamrx datasheet

PAM4 receiver slice, 1.25 GBd (2.5 Gb/s), IHP SG13G2, 1.2 V +-5 %, -40..105 C,
sg13_lv devices. The lane trains itself: the logic calibrates the 13 slicers'
offsets, walks the roaming slicer onto the four levels and sets the three
thresholds, then delivers 16-bit words at 156.25 MHz. The CTLE is drawn
(`layout/ctle.py`, 130.3 x 97.8 um inside its guard ring, 12,739 um2) and
signed off on its own; every lane bench simulates its compact extraction. The
logic's flow is built but does not close and runs outside CI; the 10 dB
variant is not built.

Where a figure comes from: **[CI]** is the sign-off run of `.ci/run` named in
the README's results section; **[bench C]** a `signoff sim
signoff/lilpamrx.toml BENCH --corner C` run of this issue's session; **[deck
X, C]** a plain deck run while designing, `python3 bench/dev.py
bench/decks/X.sp --corner C`. Deck and bench figures are the block designers'
last runs in this issue's session (2026-12-20) on the cells as they were then;
where a cell changed after a run, the row says so. No figure is a hand
estimate unless it says so.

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
the word alignment holds. PHASE is written before the start; a later write
steps the clock phase one code a word and holds rx_valid low until the last
step has left the pipeline, then re-seeds the checker. Every wait has a
time-out and ends in FAULT with a cause code.

The benches train at 25 C on a lane model of the corner's process and supply
(pulse response with the clocks running, the AFE's static curve, the DAC
transfers, the measured sampling instant, trim step and noise, all from that
run's own simulations), read the trained codes back through the registers,
and drive the transistor lane with them at the corner's temperature.

## Measured at the lane level

The `lane` bench at each corner in the CI run of commit b24fe06 (README):
codes and trims found by the logic at 25 C on the corner's process and supply,
the lane at the corner's temperature, the CTLE's compact extraction. Beside
each figure, after the arrow's tail, the same row on the CTLE's schematic in
the CI run of commit 1ca9173 (the same cells otherwise, gain stages as built).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| training: state, cause | RUN, 0 | RUN, 0 | RUN, 0 |
| PHASE (model's pattern eye, written through APB) | 17 -> 18 | 18 -> 19 | 16 -> 16 |
| trained codes hi / lo / mid / roam | 16/16/16/12 -> 17/16/16/12 | 20/19/15/9 -> 20/19/16/9 | 14/13/17/15 -> 14/13/17/15 |
| L3 / ISI at the slicer, model (25 C), mV | 196 / 53 -> 201 / 57 | 225 / 60 -> 229 / 64 | 179 / 51 -> 180 / 50 |
| symbol errors / checked (PRBS7Q, worst of 8 slips) | 0 / 136 -> 0 / 136 | 0 / 136 -> 0 / 136 | 0 / 136 -> 0 / 136 |
| smallest eye height at the slicer inputs, mV | 57.5 -> 53.9 | 52.4 -> **50.4** | 57.0 -> 55.7 |
| eye heights low / mid / high, mV | 55.1 / 61.3 / 53.9 | 50.4 / 53.7 / 52.2 | 56.6 / 55.7 / 60.5 |
| middle-eye width, UI | 0.43 -> 0.42 | 0.344 -> **0.331** | 0.49 -> 0.49 |
| level ratio, fitted | 0.948 -> 0.947 | 0.944 -> 0.942 | 0.947 -> 0.945 |
| level ratio, raw means | 0.943 -> 0.938 | 0.920 -> 0.916 | 0.942 -> 0.943 |
| L3 in the lane (fitted), mV | 182 -> 186 | 213 -> 216 | 160 -> 160 |
| model's smallest eye, corner's temperature, trained codes, mV | 60.4 -> **51.8** | **40.6 -> 30.7** | **48.5 -> 44.3** |
| model against transistors, smallest eye | 11.2 -> 14.2 % | 11.2 -> 11.8 % | 11.2 -> 9.6 % |
| model SER, 1 mV rms pad noise, 8 ps rms RJ (log10) | -18.5 -> -16.9 | -13.5 -> -9.5 | -11.4 -> -10.4 |
| latency pad to word, worst of 8 slips, ns | 15.63 -> 15.65 | 15.65 -> 15.68 | 15.61 -> 15.61 |
| supply power (all blocks, clock buffers included), mW | 11.5 -> 11.5 | 10.6 -> 10.6 | 12.5 -> 12.5 |
| energy, pJ/bit | 4.58 -> 4.58 | 4.25 -> 4.25 | 5.02 -> 5.02 |
| CPU of the run (`cpu_s`, under CI's load), min | 24.2 -> 23.0 | 29.0 -> 27.5 | 29.8 -> 28.5 |

Bold figures miss their row (eye_height, mid_eye_width and level_ratio are
judged at ss_hot only; model_eye is the project's row). The model's eye is the
statistical-eye model at the corner's temperature with the trained codes; its
SER between the two runs also moved with the model's jitter kernel, widened
from +-5 to +-8 sigma in this session.

The extraction brings 58 fF on each drain of the CTLE's pair and about 180 fF
on each source, which its schematic leaves out (LVS refuses ideal wire
capacitors in a drawn cell): at tt its peaking rises from 6.68 to 6.74 dB with
the DC gain unchanged (deck ctle_block_ac on schematic and extraction, this
session), and the ISI at the slicer grows by about 3 mV at tt and ss_hot (the
model's pulse), which the smallest eye loses there. Symbol errors, levels,
latency and energy do not move.

## The CTLE: linear range, and the margin it costs

The CTLE is a source-degenerated NMOS pair on split tails (1.5 mA a side),
Rs 348 ohm between the sources, Cs 4.0 pF with 2 x 20 ohm in series across
them, 115 ohm loads and a 0.10 V level shift into gain1. Its DC gain is
-6.4..-6.6 dB and its peaking 6.2..7.1 dB at 0.42..0.53 GHz on the extracted
layout (`signoff/ctle.toml`).

The first CTLE (77 ohm loads, 0.136 V drop) had a steering range, 2 x R_L x
I_tail = 0.23 V, no larger than its boosted output peak: the pair steered its
whole current on every large edge, and the lane lost 11..20 % of L3 and the
level ratio (0.846 at ss_hot). The built CTLE takes a 0.19 V drop (steering
range 0.35 V), a larger Rs for the same DC gain, and a resistor in series with
Cs so that the pair stays degenerated on the edges. On a full-swing PRBS7Q
behind the channel, L3 at the CTLE's output falls by
1.6..4.5 % against a tenth-swing run (the first CTLE: 4.9..15 %), and at the
AFE output by 1.9..6.1 % (4.4..13.3 %), over tt, ss and ff at 25 C and at the
corner's temperature (design-time runs of the AFE alone behind the channel,
not committed). The gain stages went back to +0.7..+1.1 dB, since without the
compression L3 + ISI at ss, 25 C read 339 mV against the level plan's 300 mV
(301 mV on the extracted CTLE with gain2 at +1.1 dB).

The price is the pair's saturation margin at 1.14 V and 105 C, where the gate
rides at the pad CM plus half the 0.45 V outer peak while the larger drop
lowers the drain: 0.0001 V at tt and -0.050 V at ff against 0.05 V, where the
first CTLE had 0.006 V at ff (row saturation_margin, pending). At the locked
corners' own supplies the margin is 0.05 V or more (0.051 V at ff_cold,
1.26 V; the README's results table). The trade was taken for the
specification's lane rows (level ratio, model match), which the old drop could not meet.

The lane model follows the transistors within 20 % again at every corner: its
pulse with the clocks running, corrected to full swing by a least-squares fit
to a full-swing PRBS7Q run, and the AFE's static curve now describe a CTLE that
no longer saturates on its edges.

## The CTLE's layout

`layout/ctle.py` places the kit's PCells (made through `$PYTHON_EXE`'s klayout
module) and wires them with gdstk; `make layout` writes
`build/layout/ctle.gds`, `make layout-plot` the plot below. The twelve tail
units and the bias diode form one common-centroid array at the bottom, with
the two level-shift sinks beside the diode; above it the input pair (2 x 2
units of 20 fingers, common centroid, dummies at the row ends, its own tie
ring), Rs and the series resistors, and the twelve load strips in a
common-centroid order; Cs (51.4 um square) sits to the right. A substrate ring
is vss; every port is labelled on metal in the top cell.

| figure | value | run |
|---|---|---|
| area | 12,739 um2 (130.3 x 97.8 um inside the ring) | `signoff run signoff/ctle.toml`, 15:25 UTC |
| extracted wiring capacitance | 808 fF (58 fF on each drain, of it 30 fF to the sources; about 180 fF on each source; 268 fF on ibias) | as above; the split from the layout helper's run of the same layout |
| DRC, LVS | clean; 15 devices and 7 ports match | as above |
| peaking on the extraction | 6.74 / 7.16 / 6.24 dB | the CI run of b24fe06 (6.66 / 7.09 / 6.16 dB at 15:25 UTC, before the deck's gain stages followed the lane's) |
| layout fault `layout_ctle` (one tail unit left out) | caught by LVS | as above, faults 2 of 2 |

The lane benches simulate a compact form of the extraction
(`layout/ctle_extracted.py`, `make extracted`): signoff's extraction of the
GDS with the fingers of each array merged into one device (342 fingers into
9 devices: the schematic's 7 and the pair row's two dummies), drain and source
named as in the schematic, all 197 capacitors (808 fF) kept; LVS matches it to
the schematic. On Magic's finger-level netlist the lane at tt took 33
CPU-minutes and at ss_hot overran 40; on the compact one the CI run's lanes
took 23.0 / 27.5 / 28.5 CPU-minutes. The change of every lane row is in the
table above.

![the CTLE's layout](plots/ctle_layout.png)

## Blocks: budgets and figures

tt / ss_hot / ff_cold unless marked. A budget missed is marked **miss** and
stands in `signoff/pending`.

| block | budget (the architecture, section 2) | measured | run |
|---|---|---|---|
| term | 88..113 ohm over corners; return loss >= 10 dB | 100 / 109 / 91.5 ohm; return loss >= 16.6 dB with the CTLE input | deck term_rl |
| ctle | DC -6 +-1 dB | -6.55 / -6.68 / -6.43 dB extracted (schematic -6.52 / -6.63 / -6.41) | `signoff run signoff/ctle.toml` of 15:25 UTC; deck ctle_ac |
| ctle | peaking 6..8 dB near 625 MHz (locked row ctle_peaking, on the extraction) | 6.66 dB at 468 MHz / 7.09 at 417 / 6.16 at 526 extracted (schematic 6.78 / 7.23 / 6.27) | as above |
| ctle | <= 1 % compression at the real peak at ss_hot, <= 3 % at -40 C | 0.88 % at ss_hot; 1.14 % at tt, 1.63 % at ff_cold (-40 C), static at the 0.40 V pad peak | deck afe_static |
| ctle, gain1, gain2 | input pair VDS - VDSsat >= 0.05 V at the outer peak, -40 and 105 C, every process, 1.14 and 1.26 V | **miss** at 1.14 V, 105 C: CTLE -0.050 V (ff), 0.0001 V (tt); ss 0.056 V; gain1 and gain2 >= 0.094 V | [CI] afe_temp, row saturation_margin |
| ctle, gain1, gain2 | tail VDS >= 0.2 V | **miss**: the CTLE's 0.193 V at ss, -40 C; tt 0.232, ff 0.270 V | [CI] afe_temp |
| gain | +1 dB each | gain1 +0.99 / +1.10 / +1.02 dB, gain2 +0.72 / +0.82 / +0.77 dB (lowered for the level plan's L3 + ISI at ss, see below) | deck gain_comp |
| gain | gm R_s >= 3 | gain1 about 4.7, gain2 about 4.0 (the earlier 4.2 and 3.3 scaled by the longer R_s strips, by hand) | deck gain_comp |
| gain | bandwidth >= 1.5 GHz on its real load | gain1 1.80 / 1.69 / 1.91 GHz, gain2 2.35 / 2.14 / 2.58 GHz | deck gain_ac |
| gain | <= 1 % compression at the real peak at ss_hot, <= 2 % at -40 C | gain1 0.86 % / 1.12 % (ff_cold); **miss** gain2 1.37 % / 2.30 % (ff_cold) | deck gain_comp |
| gain | steering range >= 2.5 x its real peak at -40 C | **miss**: gain1 1.66..1.97 x, gain2 1.43..1.68 x on the first session's cells (R_L and I_tail unchanged since; not rerun) | deck gain_comp |
| AFE | midband gain spread over -40..105 C <= 1 dB (plan), <= 2 dB (gain_temp) | 0.18 / 0.16 / 0.23 dB (worst of both supply ends) | [CI] afe_temp |
| AFE | static level ratio >= 0.90 at -40 and 105 C, both supply ends | least 0.971 / 0.966 / 0.970 | [CI] afe_temp |
| AFE | L3 moves <= 3 % from 25 C to either end | up to 2.5 / 2.3 / **3.4** % | [CI] afe_temp |
| AFE | pad-referred noise of AFE and slicer <= 1 mV rms (DR-12) | **miss**: 1.29 / 1.06 / 1.47 mV (worst of both supply ends; the slicer's 1.2..1.5 mV over the gain dominates) | [CI] afe_temp |
| tbias | law about 0.85..0.92 / 1 / 1.08..1.19 at -40 / 25 / 105 C | 0.884 / 1 / 1.149 (tt), 0.888 / 1 / 1.143 (ss), 0.879 / 1 / 1.154 (ff) | deck tbias_dc |
| tbias | iref x R_rppd flat within 0.5 % | 0.18..0.44 % | deck tbias_dc |
| tbias | vcm 0.95 +-0.03 V, +-0.6 mA | 0.947..0.957 V at the locked corners; **miss** at the other supply ends: 0.886..1.015 V | deck tbias_dc |
| tbias | vcmo = gain2's output CM | -2.7..+0.2 mV | deck afe_static |
| tbias | 0.4 mA; start from en <= 1 us | 0.37 mA; <= 0.45 us | decks tbias_dc, tbias_start |
| slicer | trim step 1.8..2.7 mV over the input CM range (0.85..1.15 V) | 2.19..**3.13** / 1.94..2.63 / 2.50..**3.56** mV | [bench slicer_trim tt]; ss_hot, ff_cold design-time runs of the same bench |
| slicer | trim range >= +-55 mV | 62.7 / 55.1 / 71.3 mV | as above |
| slicer | decision <= 350 ps at 5 mV, ss_hot | 343 / **497** / 243 ps | deck slicer_decision |
| slicer | noise <= 0.5 mV rms | **miss**: 1.28 / 1.66 / 1.01 mV | deck slicer_noise |
| slicer | untrimmed offset sigma <= 12 mV | **13.3** / 11.4 / **15.4** mV (8 mismatch samples each) | slicer_cal design-time runs |
| slicer | kickback <= 5 mV | 4.0 mV at 50 mV (tt) | deck slicer_kickback |
| slicer | 35 uW | **miss**: 54 / 49 / 60 uW | deck slicer_power |
| clkbuf | delay <= 150 ps, 20-80 % edge <= 40 ps, skew <= 10 ps, 0.2 mW (100 ohm, 50 ps source) | 84 / 110 / 66 ps; 29.9 / 39.2 / 23.3 ps; < 0.5 ps; 156 / 136 / 181 uW | deck clkbuf_load |
| DACs | LSB 8 / 4 / 10 mV | outer 8.10 / 7.67 / 8.56; mid 4.05 / 3.84 / 4.28; roam 10.13 / 9.58 / 10.70 mV (they follow vdd, as training at the corner's supply expects) | deck dac_temp |
| DACs | INL <= 0.5 LSB; zero 0 +-0.5 mV | nominal < 0.004 LSB; over 30 mismatch samples at tt <= 0.20 LSB (roam); zero < 1e-6 mV | [bench dac_match tt], an operating point at every code then; the bench now builds every code from the bit weights (`inl_*_superposed_lsb`, within 0.005 LSB of the all-code figures on four samples) |
| DACs | gain ratio to the roaming DAC within 2 % | nominal <= 0.08 %; 30 samples at tt: worst 1.44 %, mean 0.60 % | [bench dac_match], row dac_gain_match |
| DACs | output at a fixed code within 2 % over -40..105 C | 0.18 / 0.06 / 0.43 % | [CI] afe_temp, row dac_drift |
| DACs | CM within +-10 mV of the AFE output CM over -40..105 C | 2.07 / 2.39 / 2.76 mV; 4.4 mV at ff 1.14 V | [CI] afe_temp, row dac_cm |
| DACs | threshold-to-level ratio spread within 5 % | 2.44 / 2.33 / 3.38 % | [CI] afe_temp |
| DACs | kickback <= 5 mV (1 fC a slicer pin) | <= 4.17 mV | deck dac_settle |
| DACs | 0.3 mA each | 145..220 uA | deck dac_temp |

The gain stages are at +0.7..+1.1 dB: with the CTLE linear, L3 + ISI at ss,
25 C reached 301 mV on the extracted CTLE against the level plan's 300 mV, so
gain2's R_s strips went from 3.4 to 3.65 um. L3 at ff_cold falls under 200 mV
(pending `budget-level_plan_l3`).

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

Each attempt is a designer's run in this issue's session, of the committed
deck or bench named, or of an edited copy of it (edited copies are not
committed and say so). Best figure first.

- **CTLE saturation margin at 1.14 V, 105 C (0.05 V): best 0.033 V at ff, not kept; built -0.050 V (ff) and 0.0001 V (tt).** First session: (1) pair 400 um, 0.15 V drop: -0.027 V; (2) pair 300 um, 0.136 V drop: +0.006 V; (3) pair 220 um, 71 ohm loads: +0.033 V, but the level ratio at ss, -40 C fell to 0.907 and the ff peaking to 5.57 dB. This session: (4) 1.5 x the drop for the linear range (above), pair 300 um: -0.074 V; (5) pair 200 um: -0.056 V; (6) the level shift's sink 0.25 -> 0.19 mA, built: -0.050 V. The gate rides at 0.98 + 0.225 V at ff hot; the margin was given up for the lane's level ratio and model match (the CTLE section).
- **gain2 compression (1 % at ss_hot, 2 % at -40 C): best 1.37 % / 2.30 % (deck gain_comp, built).** The four linear-range options above; lower gain (+0.7..+0.8 dB) this session. gain1 meets both.
- **Steering range (2.5 x): best 1.97 x (gain1).** It needs about 0.37 V of drop, beyond the tails at ss, -40 C, 1.14 V and the pairs' margins; bleeders made compression worse.
- **CTLE compression (1 % at ss_hot, 3 % at -40 C): 0.88 % at ss_hot (deck afe_static, 0.40 V pad peak; 1.20 % at afe_temp's 0.45 V), 2.2..3.2 % at -40 C (afe_temp, 0.45 V; 3.24 % at ss, 1.14 V).** The first session's 3.4 % / 5.8 % were held by the margin; the redesign of this session (the CTLE section) took the drop to 0.19 V.
- **Largest trim step (2.7 mV): best 3.13 mV (tt), 3.56 mV (ff_cold).** (1) current-source tails: the step's rise over input CM fell only from 1.26 x to 1.23 x; (2) trim capacitors on the latch nodes: 3.3 x over CM; (3) unit 0.18 -> 0.185 um: centres the range, not the step. Untried: a trim through the input path (binary legs on the reference pair).
- **Slicer decision (350 ps at ss_hot): best 497 ps.** Tails 5 x 0.26 um (offset at +-187 mV), latch NMOS 3 x 0.2 um (sigma), reset PMOS 0.5 um (hysteresis); the first lane's three attempts stand (best 494 ps).
- **Slicer noise (0.5 mV): 1.01..1.66 mV;** the first lane's three attempts stand (best 1.00 mV at tt).
- **Slicer offset sigma (12 mV): 11.4..15.4 mV measured.** Latch NMOS 3 x 0.2 um took tt from 21.4 to 15.9 mV on the same samples; tails 5 x 0.26 um.
- **Slicer power (35 uW): 49..60 uW;** no attempt on power itself.
- **vcm at the supply ends off the locked pairings: 0.886..1.015 V.** Process and supply cancel only at the locked corners; a real reference (a diode bandgap) is not built.
- **Trimmed offset (12 mV): 12.40 mV at ss_hot over 30 samples (8.50 tt, 7.13 ff_cold).** (1) tails 5 x 0.26 um took the worst of 7 tt samples from 15.5 to 8.3 mV at +-187 mV reference. The search leaves up to one trim step; the worst samples sit at -187 mV.
- **Eye height at ss_hot (60 mV): best 54.3 mV, built 52.4 mV on the CTLE's schematic and 50.4 mV on its extraction (CI run of b24fe06).** (1) the CTLE with 1.5 x the drop and gains at +1.6 dB: the lane stopped at the level-plan guard (L3 + ISI 339 mV); (2) gains at +1.0 dB, 2 x 20 ohm with Cs: 54.3 mV (a `signoff sim` lane run on an edited copy, gain2 R_s 3.4 um); (3) the zero capacitor from 40 to 65 um square and the series resistor from 24 to 80 ohm (AFE-only runs behind the channel): a smaller Cs opened the eye at ss but took the ff_cold peaking under its locked 6 dB, a larger one raised the ISI. Built: gain2 R_s 3.65 um for the guard (52.4 mV, and the middle eye's width 0.344 UI). The eye is limited by ISI now: ss over-equalizes (negative first and second post-cursors) while ff needs the peaking.
- **The model's own eye (60 mV): 60.4 / 40.6 / 48.5 mV (tt / ss_hot / ff_cold) on the CTLE's schematic, 51.8 / 30.7 / 44.3 mV on its extraction (CI run of b24fe06).** Statistical eye with the trained codes; the 8 mV steps of the outer DACs and the ss over-equalization set it. Attempts as for the eye height.
- **Model against transistors (20 %): met at every corner (11.2 % at each on the schematic; 14.2 / 11.8 / 9.6 % on the extraction).** (1) pulses with the clocks running at L2 (DR-20): 84 % at tt; (2) the large-signal correction: 20.0 / 26.7 / 16.2 %; (3) the CTLE no longer saturating (this session).

## Long runs and margins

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

`make flow` (`bench/flow.py`, `flow/config.mk`, `flow/constraint.sdc`) takes
rx_top through the kit's stock OpenROAD flow with the slow and fast libraries,
then times the final layout at each (the flow's extraction, RC +11 % and -11 %),
and runs the kit's KLayout DRC and deep LVS. The clocks ph0..ph3 are one
related group at 3.175 ns (25 ps short for the PHASE step), clk_w at 6.35 ns,
5 % derates; the slicer outputs arrive 0..0.5 ns after their own phase's edge,
the code ports within the word that issues them. The one run of this session
(outside CI, logic of 40365b9, 2 threads):

| figure | value | row |
|---|---|---|
| cells, area | 10,587 instances, 141,050 um2 of cells, die 559 x 559 um | |
| setup slack, slow library | -1.076 ns | flow_setup, unmet |
| hold slack, fast library | +0.119 ns | flow_hold, met there |
| DRC markers | 8, all density minimums (no metal fill) | flow_drc, unmet |
| LVS | not measured (not finished in 11 minutes) | flow_lvs |
| wall time | about 70 minutes, of it 36 in detailed routing | |

The failing paths are the logic's: rx_adapt's sign-sign step runs from the
roaming decision through the share comparison, the next place, the pin count
and the level sums in one word (90 endpoints, -1.08 ns), and rx_seq's median
search compares 13 trims and counts them in one word (-0.71 ns); both need a
register stage (in `signoff/pending`). The flow's constraints also showed
that rx_seq took bias_ok without a synchroniser; it now passes two flops on
clk_w.

![the routed logic](plots/flow_logic.png)

## Energy

11.5 mW from the 1.2 V supply at tt over the checked stretch of the lane run,
all blocks and the four clock buffers included: **4.58 pJ/bit** against 10
(the tt lane run of the README's results). The AFE with its bias takes
7.93 mA at tt, 25 C (deck afe_static: CTLE tails 2.99 mA and its level shift
0.38 mA, gains 1.87 and 2.33 mA, tbias 0.37 mA); the four DACs 0.46 mA (deck
dac_temp); slicers 13 x 54 uW and clock buffers 4 x 156 uW (decks
slicer_power, clkbuf_load, first session).

## Registers

APB3 slave on clk_w (156.25 MHz), 8-bit byte addresses, 32-bit data, no wait
states (PREADY high); an access to an address not listed answers PSLVERR.
Code and trim registers read the values in use at the ports; a write stores
an override value, which replaces the logic's value while CTRL.CODE_OVR or
CTRL.TRIM_OVR is set. Time-outs count word clocks (6.4 ns). Bits not listed
read 0.

| address | name | fields | reset | access |
|---|---|---|---|---|
| 0x00 | CTRL | [0] ENABLE: run the sequencer; [1] RESTART: back to RESET (pulse, reads 0); [2] RESEED: restart the checker (pulse, reads 0); [3] CODE_OVR; [4] TRIM_OVR; [10:8] SLIP | 0 | rw |
| 0x04 | STATUS | [2:0] STATE; [6:4] CAUSE; [8] RX_VALID; [9] SEEDED (checker locked); [10] PHASE_BUSY; [11] CLAMPED (a threshold in use was clamped at its conversion); [12] TRIM_VALID; [19:16] RETRIES (CAL retries) | 0 | ro |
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
