# lilpamrx datasheet

PAM4 receiver slice, 1.25 GBd (2.5 Gb/s), IHP SG13G2, 1.2 V +-5 %, -40..105 C,
sg13_lv devices. First-cut transistor cells (issue 3); the logic's
calibration, adaptation, sequencer and registers are not built yet.

Where a figure comes from: **[lane tt]** and similar name the sign-off bench and
corner (`signoff sim signoff/lilpamrx.toml BENCH --corner C`, or the CI run
named in the README); **[deck X, C]** names a plain deck run while designing,
`python3 bench/dev.py bench/decks/X.sp --corner C`. The deck figures are the
block designers' last runs of those decks in this issue's session
(2026-12-20), on the cells as they were committed; they were not run again
after that. No figure is a hand estimate unless it says so.

## Interface

| pin / signal | direction | what |
|---|---|---|
| padp, padn | in | receiver pads; 100 ohm on-die termination to a centre tap at vcm; 200 fF pad and ESD each (in the channel model) |
| far-end common mode | interface limit | **0.92..0.98 V**, DC-coupled (no coupling capacitors), 25 ohm common-mode source impedance against the termination's 25 ohm; the vcm driver sources or sinks up to 0.6 mA (second review of the plan, case 5) |
| ph0..ph3 | in | quarter-rate clock phases, 312.5 MHz, 50 % duty, ph<p> rising p x 800 ps after ph0, all moved by PHASE x 25 ps (bench clocks) |
| en | in | bias enable; outputs settle within 0.45 us of en rising at every corner [deck tbias_start] |
| hi[4:0], lo[4:0], mid[4:0], roam[5:0], zero | in | threshold codes and DAC zero (static CMOS levels) |
| t<i>[5:0] | in | slicer i trim, sign-magnitude, t[5] = 1 is a negative trim |
| sr[12:0] | out | SR-latch decisions: lo of phase p at sr[p], mid at sr[4+p], hi at sr[8+p], roaming (ph0) at sr[12] |
| rx_word[15:0], rx_valid | out (logic) | 8 Gray-coded symbols a word at 156.25 MHz, oldest symbol in rx_word[1:0]; L0 00, L1 01, L2 11, L3 10 |

## Measured at the lane level

From the CI run (README, results section; commit 4c36010); the `lane` bench of
`signoff/lilpamrx.toml` at each corner.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| symbol errors / checked (PRBS7Q) | 0 / 136 | 0 / 136 | 0 / 136 |
| smallest eye height at the slicer inputs | 74.6 mV | 77.0 mV | 53.4 mV |
| middle-eye width | 0.62 UI | 0.58 UI | 0.61 UI |
| level ratio (smallest over largest spacing) | 0.873 | 0.892 | 0.862 |
| L3 at the slicer (pulse response, 25 C) | 174 mV | 194 mV | 159 mV |
| L3 + ISI | 213 mV | 242 mV | 191 mV |
| midband gain pad to slicer, 312.5 MHz | -0.65 dB | +0.11 dB | -1.68 dB |
| PHASE chosen from the pattern eye | 15 | 16 | 14 |
| latency pad to word, worst of 8 slips | 15.6 ns | 15.6 ns | 15.6 ns |
| supply power (all blocks, clock buffers included) | 10.9 mW | 11.0 mW | 10.7 mW |
| energy | 4.35 pJ/bit | 4.41 pJ/bit | 4.28 pJ/bit |
| model (pattern eye) against transistors, smallest eye | 1.5 % | 12.2 % | 16.0 % |
| model SER, 1 mV rms pad noise, 8 ps rms RJ | 1e-14.0 | 1e-18.4 | 1e-5.5 |
| pad common mode, far end at 0.92 / 0.98 V | 0.935 / 0.965 V | 0.933 / 0.965 V | 0.935 / 0.963 V |

The eye-height, width and level-ratio rows are judged at ss_hot only; the
ff_cold eye (53.4 mV) and level ratios at tt and ff_cold are below those
rows' limits and are recorded here, not judged.

## Blocks: budgets and first-cut figures

tt / ss_hot / ff_cold unless marked. A budget missed is marked **miss** and
stands in `signoff/pending`.

| block | budget (the architecture, section 2) | measured | run |
|---|---|---|---|
| term | 88..113 ohm over corners | 99.97 / 109.0 / 91.5 ohm | deck term_rl |
| term | return loss >= 10 dB to 1.25 GHz with 200 fF | 27.8 / 24.4 / 24.6 dB (17.2 / 16.6 / 17.0 dB with the CTLE input attached) | deck term_rl |
| ctle | DC gain -6 +-1 dB | -6.00 / -5.85 / -6.19 dB | deck ctle_ac |
| ctle | peaking 6..8 dB near 625 MHz | 6.64 dB at 893 MHz / 7.18 at 814 / 6.04 at 979 | deck ctle_ac |
| ctle | input CM 0.95 +-0.03 V | pads 0.935..0.965 V with the far end at 0.92..0.98 V | [blocks tt] `pad_cm_min_v`, `pad_cm_max_v` |
| ctle | load drop <= 0.22 V at ss_hot | 0.157 / 0.218 / 0.118 V (stand-in bias x1.3 at 105 C) | deck afe_op |
| ctle | <= 1 % compression at 0.45 V, ss_hot | 2.3 / 0.80 / 5.8 % | deck afe_comp |
| ctle | 3.0 mA | 3.006 / 3.771 / 2.510 mA | deck afe_op |
| gain | +1 dB each | +0.99 / +1.21 / +0.80 dB | deck gain_ac |
| gain | gm R_s >= 3 | **miss**: 1.9 (R_s the whole resistor between the sources) | hand figure from the deck's gm |
| gain | bandwidth >= 1.5 GHz | gain1 1.69 / 1.58 / 1.78 GHz; gain2 3.20 / 2.87 / 3.58 GHz | deck gain_ac |
| gain | <= 1 % compression at 300 mV, ss_hot | **miss**: 9.9 / 4.8 / 18.7 % | deck afe_comp |
| gain | 2.0 / 2.5 mA | 2.001, 2.501 / 2.401, 3.011 / 1.747, 2.180 mA | deck afe_op |
| AFE | pad to slicer DC -4 dB | -4.02 / -3.42 / -4.58 dB | deck afe_ac |
| AFE | midband (312.5 MHz) about -1 dB | -0.22 / +1.19 / -1.63 dB | deck afe_ac |
| AFE | pad-referred noise (AFE alone) | 265 / 264 / 265 uV rms | deck afe_noise (.noise, no KLU) |
| tbias | tail law I(-40)/I(25)/I(105) | 0.778 / 1 / 1.286 (tt); 0.789 / 1 / 1.270 (ss); 0.766 / 1 / 1.301 (ff) | deck tbias_dc |
| tbias | iref flat (V/R_rppd) | iref x R_rppd spread 0.29 / 0.17 / 0.43 % over -40..105 C; iref alone 2.20 / 2.33 / 2.06 % (rppd's own coefficient) | deck tbias_dc |
| tbias | vcm 0.95 +-0.03 V, +-0.6 mA | 0.944..0.953 / 0.944..0.958 / 0.940..0.954 V | deck tbias_dc |
| tbias | 0.4 mA (sensor, amplifiers, outputs) | 0.201 / 0.178 / 0.231 mA; the vcm driver 0.157 / 0.141 / 0.179 mA on top | deck tbias_dc |
| tbias | start from en <= 1 us | 0.31 / 0.45 / 0.21 us | deck tbias_start |
| slicer | decision <= 350 ps at 5 mV, ss_hot | **miss**: 362 / 516 / 262 ps | deck slicer_decision |
| slicer | noise <= 0.5 mV rms | **miss**: 1.27 / 1.67 / 1.00 mV (impulse-sensitivity analysis in the deck) | deck slicer_noise |
| slicer | untrimmed offset sigma <= 12 mV | **miss**: 14.5 / 16.6 / 13.5 mV (Pelgrom estimate weighted by simulated sensitivities; no mismatch run) | deck slicer_noise |
| slicer | trim step 1.8..2.7 mV | 2.36 / 2.04 / 2.59 mV at zero reference, input CM 0.95 V | deck slicer_trim |
| slicer | trim range >= +-55 mV | +65.3/-65.1 / +56.8/-56.7 / +73.1/-72.9 mV | deck slicer_trim |
| slicer | kickback <= 5 mV | differential 3.8 / 2.6 / 4.8 mV at 50 mV input, 120 ohm a side | deck slicer_kickback |
| slicer | 35 uW | **miss**: 47 / 43 / 53 uW | deck slicer_power |
| clkbuf | delay <= 150 ps, edge <= 40 ps, skew <= 10 ps, 0.2 mW | 76 / 102 / 57 ps; 28 / 37.8 / 22 ps; 0.13 / 0.16 / 0.12 ps; 70 / 61 / 80 uW | deck clkbuf_load |
| DACs | LSB 8 / 4 / 10 mV | outer 7.980 / 7.547 / 8.401; mid 3.986 / 3.768 / 4.196; roam 9.979 / 9.439 / 10.506 mV (they follow vdd, as training at the corner's supply expects) | decks dac_*_dc |
| DACs | INL <= 0.5 LSB | < 5e-4 LSB (nominal, no mismatch) | decks dac_*_dc |
| DACs | zero gives 0 +-0.5 mV | < 3e-5 mV | decks dac_*_dc |
| DACs | gain ratio within 2 % | outer/roam -0.04 %, mid/roam -0.15..-0.21 % | deck dac_ratio |
| DACs | threshold flat over -40..105 C (DR-3) | output spread 0.06..0.37 % | decks dac_*_temp |
| DACs | CM = AFE output CM +-30 mV over temperature | outer +-27..30 mV; mid +-8 mV; **miss** roam +-34..38 mV | decks dac_*_temp |
| DACs | 0.3 mA each | 64..205 uA from vdd plus 20 uA into the bias pins | decks dac_*_dc |

## Attempts on the missed block budgets

Each attempt is a designer's run in this issue's session, of the committed
deck named or of an edited copy of it (edited copies are not committed and say
so). Best figure first; what was tried after it.

- **slicer decision at 5 mV, ss_hot (350 ps): best 494..516 ps.** (1) NAND SR latch driven straight from the latch nodes: 391 ps, but 2.7..4.5 mV of hysteresis, rejected; (2) tails 3.5 um: 505 ps; (3) buffers and SR latch re-sized: 494 ps, with the inverter switching point near the latch-node dip (hysteresis risk), not kept. Committed: 516 ps (deck slicer_decision). At 50 mV it still takes 405 ps: buffers and two NAND stages add about 200 ps.
- **slicer noise (0.5 mV rms): best 1.00 mV at tt, with a 587 ps decision.** (1) tails 1.2 um: 1.00 mV, 587 ps; (2) tails 1.6 um: 1.09 mV, 551 ps; (3) tails 1.6 um with latch NMOS 3 um: 1.07 mV. Committed: 1.27 mV (deck slicer_noise). Cause: the reference pair takes half the current on the integrating nodes, so the gain before the latch is about 1..2.
- **slicer untrimmed offset sigma (12 mV): best 12.9 mV at tt.** (1) latch NMOS 4 um: 17.0 mV; (2) tails 1.6 um, latch 1.5/1.5 um: 12.9 mV (decision and noise worse); (3) tails 1.6 um, latch NMOS 3 um: 13.8 mV. Committed: 14.5 mV. A scratch 12-sample mismatch run at tt, outside the repository, gave 16.8 mV.
- **slicer power (35 uW): 47 uW, not attempted.**
- **gain-stage compression at 300 mV, ss_hot (1 %): best 4.8 % within the budgets.** (1) input pair scanned over L 0.13..0.5 um and gm/ID 12..20 at the same drop: 3.8..6.0 %, the best sizes failing the 1.5 GHz bandwidth; (2) drop raised to the CTLE's limit, 0.218 V at ss_hot: 4.8 %, committed; (3) outside the budget, for analysis only: drop x1.5 (0.326 V, CM 0.81 V) 1.13 %, x2 0.25 %. Meeting 1 % needs about 0.35 V of drop at ss_hot, against the 0.22 V budget.
- **gain-stage gm R_s (>= 3): best about 2.4.** (1) 100 um a unit pair: about 2.4, gain1 bandwidth 1.08 GHz; (2) 150 um a unit: 0.82 GHz. Committed: 60 um a unit, 1.9, 1.69 GHz.
- **roaming DAC CM tracking (+-30 mV): best +-34.4 mV (ss_hot).** (1) m_cm = 4, matched at 25 C: -32 / +40 mV at tt; (2) best constant offset at 25 C (deck output `cm_track_centred_mv`): +-36 mV at tt; (3) analysis only: at least half the full-scale swing (157.5 mV) of the drop does not follow icm, so about +-33 mV is the floor with this topology.
- **slicer trim at other input CMs:** edited copies of deck slicer_trim at 0.90 V (ss_hot range 54.3 mV) and 1.05 V (ff_cold step 2.87 mV); no attempt to fix yet.

## Node common modes and VDS at tt (DR-2)

The AFE with the temperature-shaped bias (deck afe_tbias, tt, 25 C) and with
the bench's stand-in bias (deck afe_op, tt); outer peaks are 0.45 V
differential at the pads with the far end's common mode at 0.92 and 0.98 V.

| node or device | tt | budget |
|---|---|---|
| pad common mode (quiet) | 0.950 V (vcm 0.949 V) | 0.95 +-0.03 V |
| CTLE output CM / load drop | 1.043 V / 0.157 V | drop <= 0.22 V at ss_hot |
| gain1 output CM | 1.043 V | = its input CM |
| gain2 output CM (slicer inputs) | 1.043 V (1.042 V with tbias) | DAC CM +-30 mV |
| CTLE source node | 0.455 V | |
| gain source nodes | 0.576 V | |
| CTLE tail VDS at an outer peak | 0.289 V (CM 0.92) / 0.339 V (CM 0.98) | >= 0.2 V |
| CTLE tail VDS - VDSsat at an outer peak | 0.136 / 0.186 V | > 0 |
| CTLE input pair VDS - VDSsat at an outer peak | 0.201 / 0.146 V | > 0 |
| gain1 tail VDS / margin | 0.547 / 0.394 V | >= 0.2 V |
| gain1 input pair margin | 0.142 / 0.146 V | > 0 |
| gain2 tail VDS / margin | 0.545 / 0.392 V | >= 0.2 V |
| gain2 input pair margin | 0.134 / 0.135 V | > 0 |
| supply current (AFE and bias) | 7.90 mA | |

The ss_hot and ff_cold columns of this table come with the afe_temp bench
(the issue that closes the corners); the AFE designer's runs at those corners
(decks afe_op, afe_tbias) gave a least CTLE tail VDS of 0.255 V and a least
CTLE input margin of 0.028 V at ss_hot.

## Energy

10.9 mW from the 1.2 V supply at tt over the checked stretch of the lane run,
all blocks and the four clock buffers included: **4.35 pJ/bit** against 10
(the CI run). The plan's split (the architecture, section 5) was 12.2 mW; the
block decks give AFE and bias 7.90 mA (deck afe_tbias, tt), four DACs about
0.5 mA (decks dac_*_dc), slicers 13 x 47 uW and clock buffers 4 x 70 uW
(decks slicer_power, clkbuf_load).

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
| 0x04 | STATUS | [2:0] STATE; [6:4] CAUSE; [8] RX_VALID; [9] SEEDED (checker locked); [10] PHASE_BUSY; [11] CLAMPED (a threshold conversion clamped); [12] TRIM_VALID; [19:16] RETRIES (CAL retries) | 0 | ro |
| 0x08 | PHASE | [4:0] TARGET (rw); [12:8] PORT: the PHASE port, one code a word towards TARGET (ro) | 0 | rw |
| 0x0C | CODES | [4:0] HI; [12:8] LO; [20:16] MID; [29:24] ROAM | in use after reset 20, 20, 16, 32 (read); override 0 | rw |
| 0x10 | TRIM0 | slicers 0..3 at [8j+5:8j], sign-magnitude, [8j+5] negative | 0 | rw |
| 0x14 | TRIM1 | slicers 4..7 | 0 | rw |
| 0x18 | TRIM2 | slicers 8..11 | 0 | rw |
| 0x1C | TRIM3 | slicer 12 at [5:0] | 0 | rw |
| 0x20 | CAL | [7:0] VOTES a search step (0 is stored as 1); [11:8] RETRY_MAX (0 is stored as 1); [21:16] SPREAD: trims' spread limit about their median, trim codes; [29:24] MEDIAN_LIMIT: largest median trim taken as an AFE offset, trim codes | 16, 4, 13 (30 mV), 22 (50 mV) | rw |
| 0x24 | ADAPT | [7:0] STEPS: sign-sign steps a level a round (below 16 is stored as 16); [11:8] VOTES: qualified roaming decisions a step, majority, a tie to the newest (0 is stored as 1) | 48, 5 | rw |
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
