# lilpamrx

A PAM4 receiver slice at 1.25 GBd (2.5 Gb/s) for linking two accelerator dies
over an 8 cm organic-package route, in IHP SG13G2 1.2 V CMOS (sg13_lv
devices). It terminates the line, equalises it with one CTLE, amplifies with
two linear CML stages on a temperature-shaped bias, samples on four
quarter-rate phases with 13 StrongARM slicers against four threshold DACs, and
hands the 13 decisions to SystemVerilog logic that calibrates the slicers,
adapts the thresholds, retimes, Gray-decodes and delivers 16-bit words (8
symbols) at 156.25 MHz. It has no DFE and no deep pipeline: it sits on a
latency-critical path.

```
 far end (bench PAM4, 800 mVppd)   8 cm route (-8 dB @ 625 MHz)   pads, 200 fF each
        |                                                               |
        +--[channel/channel.sp]--[term]--[ctle]--[gain]--[gain]--+--> 3 slicers x 4 phases --+
                                   |vcm    ^i     ^i     ^i       +--> roaming slicer (ph0) --+
                                   +-----[tbias: sensor -> adaptation -> current control]     |
                                          iref (flat) -> [dacbias] -> [dac_outer x2, dac_mid, dac_roam]
                                          vcmo (gain2's CM replica) -> the DACs' CM loops    |
 ph0..ph3 (bench, 312.5 MHz, PHASE*25 ps, 100 ohm) -> [clkbuf x4] -> slicer clocks           |
 13 SR outputs <-----------------------------------------------------------------------------+
   -> rtl/rx_top: rx_retime -> rx_gray -> rx_word[15:0], rx_valid @ 156.25 MHz; rx_prbs checker
                  rx_seq (BIAS_WAIT, IDLE_CHECK, CAL, ADAPT, RUN, FAULT), rx_offset_cal (13 trims),
                  rx_adapt (roaming walk, thresholds), rx_regs (APB3: PHASE, codes, trims, counters)
```

## Status

Issue 33, the slicer's trimmed offset over more samples than CI's. Over 300
mismatch samples at ss_hot (`make offset-run`, table in
`doc/slicer_offset_run.md`) the slicer of issue 30 reached 16.2 mV after trim,
5 samples over the 12 mV of offset_trimmed, while CI's 30 gave 10.4 mV. The
trim is found at zero reference and used at +-187 mV, where the 8 x 0.13 um
pairs leaned: their devices weighed 0.81..1.15 in the offset and the trim
1.25..1.38 x its weight at zero. The pairs are now 6 x 0.18 um, flatter at the
thresholds, with 4 fF of metal fingers on da/db and 1.5 fF on xa/xb for the
noise that the lower pre-gain cost. Over 300 samples a corner the worst is
now 11.52 / 11.52 / 11.91 mV at tt / ss_hot / ff_cold, none over 12 mV; CI's
30 samples a corner remain one draw. The trim's least step (1.98 mV) and
range (58.2 mV) now hold at every corner. The datasheet's section on the
slicer's offset gives the figures.

Open, each in `signoff/pending` with its figure: the trim's largest step at
the references (4.32..5.68 mV against 2.7 mV); the slicer's decision time,
noise, power and untrimmed sigma, and the clock buffers' power;
slicer_trim's CPU; the flow's wall time against the architecture's 15
minutes; the check of the lane's samples against the 20 ps deck; the CTLE's
and gain2's saturation margins at the supply ends; the budgets listed there;
the 10 dB variant (issue 16).

## Results

**The CI run** (`bash .ci/run` on a clean clone with an empty HOME and
nothing else on the machine, 2026-12-23, 8 cores, ngspice 45, Icarus 13,
cocotb 2.1) of commit bce1024, 06:49:37..07:19:16 UTC: pytest 186 passed
(beside sign-off, 230 s); `signoff/ctle.toml` SIGNOFF PASS (faults 2 of 2);
the lane's configuration SIGNOFF OPEN (spec group 1591 s, every miss on the
pending list; faults 3 of 3 caught in 161 s); **wall time 1779 s (29.7
minutes)**. The flow bench, beside every other bench, set the spec group's
time. Every figure below is from that run unless it says otherwise; every
sign-off figure was the same in the run of 60768fd before it (1542 s). A
bold figure misses its row. The machine ran slower this day: slicer_trim on
the earlier slicer took 119 CPU-s at tt against 72 in the CI run of cd1986f
(16.9 minutes, 89.5 CPU-minutes before the faults) a day earlier.

| row (specification) | limit | tt | ss_hot | ff_cold | judged at |
|---|---|---|---|---|---|
| symbol_errors | 0 | 0 | 0 | 0 | every corner |
| symbols_checked | >= 127 | 128 | 128 | 128 | every corner |
| eye_height (smallest of three, slicer inputs) | >= 60 mV | 111.1 | 111.2 | 92.4 | ss_hot |
| mid_eye_width | >= 0.35 UI | 0.7438 | 0.7188 | 0.7500 | ss_hot |
| level_ratio (least-squares level fit) | >= 0.90 | 0.972 | 0.962 | 0.978 | ss_hot |
| latency, pad to word, worst slip | <= 30 ns | 15.46 | 15.40 | 15.53 | ss_hot |
| energy | <= 10 pJ/bit | 5.48 | 5.02 | 6.07 | tt |
| model_match | <= 20 % | 1.3 | 0.3 | 1.5 | every corner |
| ser_model (stretch) | log10 SER <= -12 | -115.3 | -88.3 | -172.4 | gates nothing |
| gain_temp / gain_temp_stretch | <= 2 dB / <= 1 dB | 0.24 | 0.24 | 0.35 | every corner |
| offset_trimmed (30 samples a corner, one draw; the slicer driven as in the lane) | <= 12 mV | 8.40 | 8.01 | 8.79 | every corner |
| the same over 300 samples a corner (`make offset-run` of 7014d84, outside CI) | <= 12 mV | 11.52 | 11.52 | 11.91 | every corner |
| rtl_failures / rtl_scenarios | 0 / >= 10 | 0 / 25 | | | tt (no corners) |
| ctle_peaking (signoff/ctle.toml, extracted) | 6..8 dB | 6.99 | 7.45 | 6.44 | every corner |
| flow_setup / flow_hold (each the worse of the slow and fast libraries) | >= 0 ns | +0.224 / +0.112 | | | tt (no corners) |
| flow_drc (the kit's DRC markers, full rule set) | 0 | 0 (Activ 36.6 %, Metal2 38.0 %) | | | tt (no corners) |
| flow_lvs | 0 | 0 | | | tt (no corners) |

The project's own rows:

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| threshold_eye (lane: the smallest eye at each phase's trained and tracked thresholds, transistors) | >= 84 mV | 105.5 | 108.3 | 91.6 |
| threshold_eye_match (the model's eye at the same thresholds) | <= 20 % | 0.99 | 0.91 | 0.52 |
| ser_thresholds (blocks: the model's SER at the worst phase's thresholds, measured noise, 8 ps rms RJ) | log10 <= -12 | -83.2 | -72.7 | -110.6 |
| model_eye (the model's smallest eye at the corner's temperature with the tracked codes) | >= 60 mV | 106.5 | 107.3 | 92.1 |
| level_ratio_cold / level_ratio_hot (afe_temp, static in band, least of 1.14 and 1.26 V) | >= 0.90 | 0.948 / 0.976 | 0.936 / 0.972 | 0.948 / 0.973 |
| saturation_margin (afe_temp, least of 1.14 and 1.26 V) | >= 0.05 V | **0.011 at 1.14 V (unmet)** | 0.066 | **-0.040 at 1.14 V, 0.010 at 1.26 V (unmet)** |
| dac_drift / dac_cm (afe_temp) | <= 2 % / <= 10 mV | 0.18 / 2.1 | 0.06 / 2.7 | 0.44 / 2.6 |
| slicer_trim_step_min / _max / range (references 0, +-187, +-300 mV; 25 C and the corner's temperature) | 1.8..2.7 mV / >= 55 mV | 2.54 / **4.87** / 73.2 | 1.98 / **4.32** / 58.2 | 2.89 / **5.68** / 83.1 |
| pad_cm_low / pad_cm_high | >= 0.92 / <= 0.98 V | 0.935 / 0.965 | 0.933 / 0.965 | 0.935 / 0.964 |
| dac_gain_match (30 samples) | <= 2 % | worst 1.44 % (tt) | | |
| flow_electrical (max slew, capacitance and fanout violations, both libraries) | 0 | 0 | | |
| afe_offset / afe_offset_sigma (stretch, 30 samples; gate nothing) | 41 / 13.7 mV | 11.96 / 4.98 | 14.03 / 5.68 | 10.78 / 4.72 |

Against the CI run of cd1986f (the 8 x 0.13 um pairs of issue 30), the
slicers' own dip at their instant rose from 3.1..3.8 to 4.1..4.7 % of the
node, the smallest eye moved -1.1 / -1.3 / -1.0 mV and the eye at the
thresholds -2.0 / -3.3 / +2.0 mV; PHASE, the latency and the energy did not
move. The trim's least step and range now hold.

Conditions: every lane row on the CTLE's compact extraction (the other cells'
schematics with their wire estimates), with the codes and trims that the logic
found when trained at 25 C on the lane model of the corner's process and
supply and then tracked for 20,000 words on the model at the corner's
temperature (rx_valid low 0 words, 0 errors; codes HI / LO / MID 17 / 16 / 17
-> 17 / 17 / 16 at tt, 20 / 20 / 16 unchanged at ss_hot, 14 / 14 / 16
unchanged at ff_cold); the transistor lane then runs at the corner's
temperature. PHASE from the model's pattern eye 10 / 8 / 13; training reached
RUN with cause 0 at every corner. L3 at the slicer on the model's pulse (25 C)
209 / 237 / 192 mV, ISI 29 / 36 / 31 mV, of which the slicers see 4.1..4.7 %
less at their instant (their own dip); fitted in the lane at the corner's
temperature 200 / 228 / 180 mV. The PRBS7Q opening over the ideal eye is
0.81 / 0.70 / 0.74 on the lane model with the dip and 0.85 / 0.75 / 0.81 on
the equaliser's form fitted to the AFE.

CPU of every bench in that run (`cpu_s` summed over its runs, CPU-minutes;
the architecture's budget for one variant beside it):

| bench | CPU-minutes | budget |
|---|---|---|
| lane (tt / ss_hot / ff_cold, its repeated blocks included) | 10.8 / 12.2 / 12.5 | 20 a corner (issue 21's goal 12) |
| blocks (tt / ss_hot / ff_cold) | 2.30 / 3.73 / 3.73 | 8 a corner |
| afe_temp (three corners at three supplies) | 4.2 | 9 |
| afe_offset (30 samples at each of three corners) | 1.5 | |
| slicer_cal (90 samples, the slicer driven as in the lane) | 29.1 | 30 |
| slicer_trim (15 conditions at tt, 30 at each other corner, three at a time) | **12.6** | 5 (pending) |
| dac_match (30 samples) | 3.0 | 5 |
| rtl | 0.9 | 3 |
| flow | 53.2 | 60 (its wall 26.5 minutes against 15, pending) |
| sum before the faults | 149.6 | |

The CI run of 5e7b13a, with two helpers' design runs beside it, took 63.1
minutes and 241 CPU-minutes before the faults; that of e07ed2a, alone on the
machine, 39.2 minutes with the flow started 7.5 minutes in. CPU time rises
about 40 % under load, so only a run with nothing beside it is compared.

The eyes, `doc/plots/eye_tt.png`, `eye_ss_hot.png`, `eye_ff_cold.png`, and the
model's bathtub at tt, `doc/plots/bathtub_tt.png`, are the CI run's own
(written by the lane bench, `bench/plots.py`, into its run folders and copied
here); the routed logic, `doc/plots/flow_logic.png`, is drawn from the CI
run's flow folder (`bench/flow.py --plot-only`); the training trace with the
tracking phase, `doc/plots/training_trace.png`, is the rtl bench's warm-up
drift scenario on the remade tt case (`python3 bench/rtl_bench.py --plots
--only warm_up_drift`); the channel with the CTLE and the AFE at three
corners: `doc/plots/equaliser.png` (`make equaliser`, plain AC decks on the
schematic cells); the long runs and the PHASE margin scan,
`doc/plots/ser_longrun.png`, `doc/plots/phase_scan.png`, are of the cells
before issue 14's equaliser (`make long-runs`, not rerun); the CTLE's layout:
`doc/plots/ctle_layout.png` (`make layout-plot`); the channel's loss:
`doc/plots/channel_loss.png`.

![training, then tracking in RUN](doc/plots/training_trace.png)

![eye at the slicer inputs, ss_hot](doc/plots/eye_ss_hot.png)

![channel, CTLE and AFE](doc/plots/equaliser.png)

## Registers

APB3 on the word clock (156.25 MHz), byte addresses, 32-bit data, no wait
states; an unmapped address answers PSLVERR. The fields, resets and the
sequencer's states and causes are in the datasheet's Registers section.

| address | name | what |
|---|---|---|
| 0x00 | CTRL | enable, restart, checker reseed, code and trim override, word-alignment slip |
| 0x04 | STATUS | state, cause, rx_valid, checker seeded, PHASE busy, clamped, trims valid, CAL retries |
| 0x08 | PHASE | sampling phase target (25 ps a code) and the port's value |
| 0x0C | CODES | threshold DAC codes in use (HI, LO, MID, ROAM); written: override values |
| 0x10..0x1C | TRIM0..3 | the 13 slicer trims in use, sign-magnitude; written: override values |
| 0x20 | CAL | offset search votes, retry limit, trims' spread and median limits |
| 0x24 | ADAPT | training: steps a level a round, qualified votes a step |
| 0x28..0x34 | T_BIAS, T_IDLE, T_CAL, T_ADAPT | time-outs in word clocks |
| 0x38, 0x3C | CHECKED, ERRORS | the PRBS7Q checker's counts |
| 0x40 | LEVELS | each level's mean roaming code |
| 0x44 | FULL_SCALE | slicers whose offset search ended at full scale |
| 0x48 | TRACK | background adaptation in RUN: enable (1), steps a level a pass (16), passes in a row before a threshold moves (PERSIST, 3) |

## Commands

Two commands do all the set-up on a fresh machine (Python packages from
`requirements.txt`, among them cocotb for the logic's closed-loop bench; the
logic's Verilator harness) and then run:

    make lane     # the main job: train at 25 C, then the whole transistor lane at the typical corner, with its results
    make test     # the tests (pytest) beside the sign-off runs over every corner (the drawn CTLE's, then the lane's)

`make lane` prints a line at each stage of the bench as it runs, with the
minutes since its start: the block decks, the lane model and PHASE, training
and tracking, the model's eyes, the transistor lane with its simulated time
every 20 UI, the measurement and the logic's data path (a run of commit
9277bcd: 7.6 minutes to its last stage, no gap over 45 s). The lines come from
the bench's log, which `bench/follow.py` follows beside `signoff sim`; the
run ends with the results that `signoff sim` prints, and make exits with its
status.

`make test` is what CI runs (`.ci/run`). Outside CI: `make rtl-case` remakes
the RTL bench's lane models (`tests/cases/lane_model_tt.json` from a tt
`blocks` run, `lane_model_ss_m40.json` and `lane_model_ss_105.json` from a
ss_hot one), `make crossed` runs the short benches at the crossed corners,
`make long-runs` the model's long runs and the PHASE margin scan, `make
equaliser` the equaliser's fits at the three corners and its plot, `make flow`
the logic's OpenROAD flow with the kit's DRC and LVS (the `flow` bench that CI runs), `make tables` the sizing
tables, `make layout`, `make extracted` and `make layout-plot` the CTLE's GDS,
its compact extraction and its plot.

## Sign-off

The project needs the sign-off command `signoff` (on PATH on the project's
machines). `signoff run signoff/lilpamrx.toml` judges every row of the
specification at every corner, and its last line is the verdict: only a last
line of **SIGNOFF PASS** is signed off. `signoff run signoff/ctle.toml` signs
off the drawn CTLE (DRC, LVS, extraction, its peaking row, its faults);
`make test` runs it first, then the lane's run, whose verdict is the last
line. SIGNOFF OPEN means that all that failed
is on the pending list, `signoff/pending`, which CI prints; it is not a
sign-off. `signoff/lilpamrx.limits.toml` and `signoff/ctle.limits.toml` are
the locked copies of the specification's rows and are never edited here.

## Layout of the sources

| folder | what |
|---|---|
| `cells/` | the leaf cells, one hand-written SPICE subcircuit a file, each size with its reason |
| `lane/` | the levels above the cells (`afe.sp`, `slicers.sp`, `lane.sp`), with the wires each routes |
| `channel/` | the route model (scikit-rf) and the SPICE ladder it generates |
| `model/` | `link.py` (cursors, pattern and statistical eye, SER, bathtub), `measure.py` (level fit, eyes, width, energy, latency), `afe_static.py` (the AFE's static curve), `lane_model.py` (the 13 slicer decisions for the logic's codes), `gmid.py` (sizing tables), `equaliser.py` (the equaliser's analytic form, fitted to the cells and applied to the channel), `long_run.py` (the long time-domain model run and its SER estimates) |
| `bench/` | the sign-off benches: `lane.py` (`blocks` and `lane`, with `blocks.py`, `block_decks.py`, `decks_lane.py`, `plots.py`), `afe_temp.py`, `afe_offset.py` (the AFE's output offset over mismatch), `slicer_trim.py`, `slicer_cal.py`, `dac_match.py`, `rtl_bench.py`, `train.py` (the RTL against the lane model), `flow.py` (the logic's OpenROAD flow, DRC and LVS), `follow.py` (the main job's progress); outside CI `crossed.py`, `long_runs.py`; `decks/` plain ngspice decks of each cell, run with `bench/dev.py` while designing |
| `rtl/` | SystemVerilog: `rx_top` joins `rx_seq`, `rx_offset_cal`, `rx_adapt`, `rx_regs` and the data path `rx_datapath` (`rx_retime`, `rx_gray`, `rx_prbs`); `tb/` the Verilator lane harness, the cocotb top and the slicer-calibration loop |
| `layout/` | `ctle.py`: the CTLE's layout (gdstk, the kit's PCells through `$PYTHON_EXE`), `make layout` writes `build/layout/ctle.gds`; `ctle_extracted.py`: the compact extraction the lane simulates (`make extracted`) |
| `flow/` | the logic's OpenROAD flow: `config.mk`, `constraint.sdc`, `fill.json` (metal fill rules) and its hooks (tracks, global routing, the tree's repair, decaps, die fill); `bench/flow.py` runs it (the `flow` bench, `make flow`) |
| `signoff/` | the sign-off configurations (`lilpamrx.toml`, the lane; `ctle.toml`, the drawn CTLE), the locked limits, the pending list |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md`, `tbias-record.md`, plots |
| `tests/` | pytest; `rtl/` the cocotb scenarios; `cases/` inputs the project wrote; `faults/` the planted bugs |
