# lilpamrx

A PAM4 receiver slice at 1.25 GBd (2.5 Gb/s) for linking two accelerator dies
over an 8 cm organic-package route, in IHP SG13G2 1.2 V CMOS (sg13_lv
devices). It terminates the line, equalises it with one CTLE, amplifies with
two linear CML stages on a temperature-shaped bias, samples on four
quarter-rate phases with 13 StrongARM slicers against four threshold DACs, and
hands the 13 decisions to SystemVerilog logic that retimes them, Gray-decodes
them and delivers 16-bit words (8 symbols) at 156.25 MHz. It has no DFE and no
deep pipeline: it sits on a latency-critical path.

```
 far end (bench PAM4, 800 mVppd)   8 cm route (-8 dB @ 625 MHz)   pads, 200 fF each
        |                                                               |
        +--[channel/channel.sp]--[term]--[ctle]--[gain]--[gain]--+--> 3 slicers x 4 phases --+
                                   |vcm    ^i     ^i     ^i       +--> roaming slicer (ph0) --+
                                   +-----[tbias: sensor -> adaptation -> current control]     |
                                          iref (flat) -> [dac_outer x2, dac_mid, dac_roam]    |
 ph0..ph3 (bench, 312.5 MHz, PHASE*25 ps) -> [clkbuf x4] -> slicer clocks                    |
 13 SR outputs <-----------------------------------------------------------------------------+
   -> rtl: rx_retime (312.5 MHz) -> rx_gray (8 symbols a word) -> rx_word[15:0], rx_valid @ 156.25 MHz
                                  -> rx_prbs (PRBS7Q checker: checked and errored symbols)
```

## Status

This is the first working lane (issue 3): every data-path block is a first-cut
transistor cell and the lane carries PRBS7Q from the bench source through the
channel into 16-bit words. Not built yet, and listed in `signoff/pending`: the
logic's sequencer, offset calibration, adaptation and registers (the lane
runs on the thresholds that its bench measures at 25 C, trims at zero), the
CTLE layout, the 10 dB variant, the temperature, mismatch, RTL and flow
benches, and the planted faults.

## Results

All figures below come from one run, here called **the CI run**: `bash .ci/run`
on a clean clone of commit 4c36010 with an empty HOME, 2026-12-20, 8 cores (signoff
1.6c, ngspice 45, the transistor cells of `cells/`, 20 ps largest time step).
It ended **SIGNOFF OPEN** (not signed off): every row that failed stands in
`signoff/pending`. pytest: 41 passed. Wall time of the whole CI: 1097 s.
The same CI was run again on commit ba029da (the last code change: a clean-up of
`bench/lane.py` and the datasheet's record of attempts) and gave the same lane
figures to every printed digit, SIGNOFF OPEN, 41 passed, 1084 s; only the
CPU times differed (16.0 / 15.9 / 17.4 minutes).

| row (specification) | limit | tt | ss_hot | ff_cold | judged at |
|---|---|---|---|---|---|
| symbol_errors | 0 | 0 | 0 | 0 | every corner |
| symbols_checked | >= 127 | 136 | 136 | 136 | every corner |
| eye_height (smallest of three, slicer inputs) | >= 60 mV | 74.6 | 77.0 | 53.4 | ss_hot |
| mid_eye_width | >= 0.35 UI | 0.62 | 0.58 | 0.61 | ss_hot |
| level_ratio | >= 0.90 | 0.873 | **0.892 (unmet, pending)** | 0.862 | ss_hot |
| latency, pad to word, worst slip | <= 30 ns | 15.6 | 15.6 | 15.6 | ss_hot |
| energy | <= 10 pJ/bit | 4.35 (10.9 mW) | 4.41 | 4.28 | tt |
| model_match | <= 20 % | 1.5 | 12.2 | 16.0 | every corner |
| ser_model (stretch) | log10 SER <= -12 | -14.0 | -18.4 | -5.5 | stretch, gates nothing |
| pad_cm_low / pad_cm_high (project's rows) | 0.92..0.98 V | 0.935 / 0.965 | 0.933 / 0.965 | 0.935 / 0.963 | every corner |
| gain_temp, offset_trimmed, rtl_*, flow_* | | not built yet (pending) | | | |

Conditions: thresholds at the midpoints of the level map measured at 25 C on
the corner's process and supply, converted to DAC codes (trims at zero; the
logic's calibration and adaptation are not built yet); the lane then runs at
the corner's temperature. PHASE (from the pattern eye) 15 / 16 / 14. L3 at the
slicer 174 / 194 / 159 mV, ISI 39 / 48 / 32 mV. One lane run: 16.6 / 16.6 /
17.7 CPU-minutes (`cpu_s`). The eye at tt: `doc/plots/eye_tt.png`; the
channel's loss: `doc/plots/channel_loss.png`.

![eye at the slicer inputs, tt](doc/plots/eye_tt.png)


## Commands

Two commands do all the set-up on a fresh machine (Python packages from
`requirements.txt`, the logic's Verilator harness) and then run:

    make lane     # the main job: the whole transistor lane at the typical corner, with its results
    make test     # the tests (pytest), then the sign-off run over every corner

`make test` is what CI runs (`.ci/run`).

## Sign-off

The project needs the sign-off command `signoff` (on PATH on the project's
machines). `signoff run signoff/lilpamrx.toml` judges every row of the
specification at every corner, and its last line is the verdict: only a last
line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed
is on the pending list, `signoff/pending`, which CI prints; it is not a
sign-off. `signoff/lilpamrx.limits.toml` is the locked copy of the
specification's rows and is never edited here.

## Layout of the sources

| folder | what |
|---|---|
| `cells/` | the leaf cells, one hand-written SPICE subcircuit a file, each size with its reason from the gm/ID tables |
| `lane/` | the levels above the cells (`afe.sp`, `slicers.sp`, `lane.sp`); `lane/behavioural/` holds ideal stand-ins kept as the debugging reference, never signed off |
| `channel/` | the route model (scikit-rf) and the SPICE ladder it generates |
| `model/` | `gmid.py` (sizing tables from ngspice sweeps, `make tables`), `stateye.py` (pattern and statistical eye) |
| `bench/` | `lane.py` (the `blocks` and `lane` benches), `decks/` (plain ngspice decks of each cell, run with `bench/dev.py` while designing) |
| `rtl/` | SystemVerilog: `rx_retime`, `rx_gray`, `rx_prbs`, `rx_datapath`; `tb/` the Verilator lane harness |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `docs/` | `datasheet.md`, `review.md` (the project's review table), `failures.md`, `tbias-record.md`, plots |
| `tests/` | pytest; `cases/` inputs the project wrote, `faults/` planted bugs (none yet) |
