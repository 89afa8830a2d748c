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

Issues 7 (logic, model and corners) and 8 (the CTLE drawn). The lane trains
itself: the `blocks` bench builds a lane model from the corner's own
simulations, the RTL (sequencer, offset calibration, adaptation, registers)
trains on it at 25 C through the registers, and the `lane` bench drives the
transistor lane at the corner's temperature with exactly the codes and trims
read back. The CTLE is drawn with gdstk on the kit's PCells (`layout/ctle.py`)
and signed off on its own (`signoff/ctle.toml`: DRC, LVS, extraction, its
peaking row, two planted faults); every bench of the lane simulates its compact
extraction (`make extracted`: Magic's 342 fingers merged into the schematic's
devices, all 197 wiring capacitors kept). Open, each in `signoff/pending` with
its figure: the eye height and the middle eye's width at ss_hot, the model's
own eye row, the CTLE pair's saturation margin at 1.14 V and 105 C (traded for
its linear range), the trimmed offset at ss_hot, the trim step at high input
CM. The logic's flow is built (`make flow`) but does not close (setup slack
-1.08 ns) and takes about 70 minutes, so CI does not run it yet; the 10 dB
variant is not built (issue 9).

## Results

**The CI runs** (`bash .ci/run` on a clean clone with an empty HOME,
2026-12-20, 8 cores, signoff 1.6c, ngspice 45, Icarus 13, cocotb 2.1): on
commit b24fe06, 21:33..22:10 UTC: pytest 106 passed; `signoff/ctle.toml`
SIGNOFF PASS (peaking 6.74 / 7.16 / 6.24 dB on the extraction, faults 2 of 2);
the lane's configuration SIGNOFF OPEN (spec 1630 s, 191 CPU-minutes; faults
446 s: dac_shaped and adapt_sign caught, ctle_cap_units open as pending); wall
time 2199 s (36.7 minutes). Every figure below is from that run. The last run,
on commit 0a5bb34 (rx_seq's bias_ok synchroniser and a private temp folder for
the layout's PCells, after a run of 6bd4027 that failed in the CTLE's faults
on the kit's shared temp files), 22:23..22:54 UTC, gave the same verdicts and
every lane, block and sample figure below unchanged (spec 1337 s, 170
CPU-minutes; faults 395 s): **wall time 1813 s (30.2 minutes)** against the
plan's 45. A final run on a27f7d0 (shared figure parser and jitter grid),
23:08..23:50 UTC, gave the same verdicts and row figures in 2471 s (41.2
minutes). Every row not met stands in `signoff/pending` with its figure; a
bold figure misses its row.

| row (specification) | limit | tt | ss_hot | ff_cold | judged at |
|---|---|---|---|---|---|
| symbol_errors | 0 | 0 | 0 | 0 | every corner |
| symbols_checked | >= 127 | 136 | 136 | 136 | every corner |
| eye_height (smallest of three, slicer inputs) | >= 60 mV | 53.9 | **50.4 (unmet, pending)** | 55.7 | ss_hot |
| mid_eye_width | >= 0.35 UI | 0.42 | **0.331 (unmet, pending)** | 0.49 | ss_hot |
| level_ratio (least-squares level fit) | >= 0.90 | 0.947 | 0.942 | 0.945 | ss_hot |
| latency, pad to word, worst slip | <= 30 ns | 15.65 | 15.68 | 15.61 | ss_hot |
| energy | <= 10 pJ/bit | 4.58 (11.5 mW) | 4.25 | 5.02 | tt |
| model_match | <= 20 % | 14.2 | 11.8 | 9.6 | every corner |
| ser_model (stretch) | log10 SER <= -12 | -16.9 | -9.5 | -10.4 | gates nothing |
| gain_temp / gain_temp_stretch | <= 2 dB / <= 1 dB | 0.18 | 0.15 | 0.22 | every corner |
| offset_trimmed (30 samples a corner) | <= 12 mV | 8.50 | **12.40 (unmet, pending)** | 7.13 | every corner |
| rtl_failures / rtl_scenarios | 0 / >= 10 | 0 / 21 | | | tt (no corners) |
| ctle_peaking (signoff/ctle.toml, extracted) | 6..8 dB | 6.74 | 7.16 | 6.24 | every corner |
| flow_* | | not in CI (pending; `make flow` outside CI: setup -1.08 ns, hold +0.12 ns, 8 density markers, LVS not measured) | | | |

The project's own rows:

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| model_eye (model, corner's temperature, trained codes) | >= 60 mV | **51.8** | **30.7** | **44.3** (unmet, pending) |
| level_ratio_cold / level_ratio_hot (afe_temp, static, least of 1.14 and 1.26 V) | >= 0.90 | 0.971 / 0.986 | 0.966 / 0.985 | 0.970 / 0.984 |
| saturation_margin (afe_temp, least of 1.14 and 1.26 V) | >= 0.05 V | **0.0001 at 1.14 V (unmet)** | 0.056 | **-0.050 at 1.14 V (unmet)** |
| dac_drift / dac_cm (afe_temp) | <= 2 % / <= 10 mV | 0.18 / 2.1 | 0.06 / 2.4 | 0.43 / 2.8 |
| slicer_trim_step_min / _max / range | 1.8..2.7 mV / >= 55 mV | 2.19 / **3.13** / 62.7 | 1.94 / 2.63 / 55.1 | 2.50 / **3.56** / 71.3 |
| pad_cm_low / pad_cm_high | >= 0.92 / <= 0.98 V | 0.935 / 0.965 | 0.933 / 0.965 | 0.935 / 0.964 |
| dac_gain_match (30 samples) | <= 2 % | worst 1.44 % (tt) | | |

Conditions: every lane row on the CTLE's compact extraction (the other cells'
schematics with their wire estimates), with the codes and trims that the logic
found when trained at 25 C on the lane model of the corner's process and
supply; the transistor lane then runs at the corner's temperature. PHASE from
the model's pattern eye 18 / 19 / 16; training reached RUN with cause 0 at
every corner (codes hi/lo/mid/roam 17/16/16/12, 20/19/16/9, 14/13/17/15). L3
at the slicer on the model (25 C) 201 / 229 / 180 mV, ISI 57 / 64 / 50 mV.
The change of each lane row from the schematic CTLE to its extraction is in
the datasheet. CPU of the spec group: lane 23.0 / 27.5 / 28.5 minutes, blocks
7.7 / 13.7 / 13.9, afe_temp 19.5 in all, slicer_cal 43.9 (29 s a sample),
dac_match 5.3, slicer_trim 4.7, rtl 3.3. The eyes, `doc/plots/eye_tt.png`,
`eye_ss_hot.png`, `eye_ff_cold.png`, and the model's bathtub at tt,
`doc/plots/bathtub_tt.png`, are the CI run's own (written by the lane bench,
`bench/plots.py`, into its run folders and copied here); the long runs and the PHASE margin
scan: `doc/plots/ser_longrun.png`, `doc/plots/phase_scan.png` (`make
long-runs`, outside CI, on the schematic CTLE); training:
`doc/plots/training_trace.png` (`python3 bench/rtl_bench.py --only bringup
--plots`); the CTLE's layout: `doc/plots/ctle_layout.png` (`make
layout-plot`); the routed logic: `doc/plots/flow_logic.png` (`make flow`); the
channel's loss: `doc/plots/channel_loss.png`.

![eye at the slicer inputs, ss_hot](doc/plots/eye_ss_hot.png)

## Commands

Two commands do all the set-up on a fresh machine (Python packages from
`requirements.txt`, among them cocotb for the logic's closed-loop bench; the
logic's Verilator harness) and then run:

    make lane     # the main job: train at 25 C, then the whole transistor lane at the typical corner, with its results
    make test     # the tests (pytest), then the sign-off runs over every corner (the drawn CTLE's, then the lane's)

`make test` is what CI runs (`.ci/run`). Outside CI: `make rtl-case` remakes
the RTL bench's lane model (`tests/cases/lane_model_tt.json`) from a tt
`blocks` run, `make crossed` runs the short benches at the crossed corners,
`make long-runs` the model's long runs and the PHASE margin scan, `make flow`
the logic's OpenROAD flow with the kit's DRC and LVS, `make tables` the sizing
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
| `model/` | `link.py` (cursors, pattern and statistical eye, SER, bathtub), `measure.py` (level fit, eyes, width, energy, latency), `afe_static.py` (the AFE's static curve), `lane_model.py` (the 13 slicer decisions for the logic's codes), `gmid.py` (sizing tables), `long_run.py` (the long time-domain model run and its SER estimates) |
| `bench/` | the sign-off benches: `lane.py` (`blocks` and `lane`, with `blocks.py`, `block_decks.py`, `decks_lane.py`, `plots.py`), `afe_temp.py`, `slicer_trim.py`, `slicer_cal.py`, `dac_match.py`, `rtl_bench.py`, `train.py` (the RTL against the lane model); outside CI `crossed.py`, `long_runs.py`, `flow.py`; `decks/` plain ngspice decks of each cell, run with `bench/dev.py` while designing |
| `rtl/` | SystemVerilog: `rx_top` joins `rx_seq`, `rx_offset_cal`, `rx_adapt`, `rx_regs` and the data path `rx_datapath` (`rx_retime`, `rx_gray`, `rx_prbs`); `tb/` the Verilator lane harness, the cocotb top and the slicer-calibration loop |
| `layout/` | `ctle.py`: the CTLE's layout (gdstk, the kit's PCells through `$PYTHON_EXE`), `make layout` writes `build/layout/ctle.gds`; `ctle_extracted.py`: the compact extraction the lane simulates (`make extracted`) |
| `flow/` | the logic's OpenROAD flow: `config.mk`, `constraint.sdc` and three hooks; `bench/flow.py` runs it (`make flow`) |
| `signoff/` | the sign-off configurations (`lilpamrx.toml`, the lane; `ctle.toml`, the drawn CTLE), the locked limits, the pending list |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md`, `tbias-record.md`, plots |
| `tests/` | pytest; `rtl/` the cocotb scenarios; `cases/` inputs the project wrote; `faults/` the planted bugs |
