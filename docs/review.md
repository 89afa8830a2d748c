# lilpamrx review table

Each finding of the design review of the plan (one round, before any circuit)
and each case of the second review of the plan, with the test or run that
closes it and its result now, or where it will be built. "CI run" means the
sign-off run of `.ci/run` named in the README's results section; figures
without a run named here are not claimed.

## Design review of the plan

| id | finding | test or run | result now |
|---|---|---|---|
| DR-1 | gain ladder and level plan disagree | `blocks` prints `l3_mv`, `isi_mv` and the three midpoints at every corner and stops with an error when L3 + ISI > 300 mV or a midpoint leaves its DAC's range; `tests/test_lane_script.py::test_l3_overflow_stops_blocks` runs that guard on an AFE with 6 dB too much gain (tests/cases/l3_overflow/) | guard test passes; L3 + ISI at the slicer 213 / 242 / 191 mV (tt / ss_hot / ff_cold, `signoff sim ... lane` runs of this issue), all midpoints inside their DACs' ranges. L3 itself (174 / 194 / 159 mV) is below the plan's 200..280 mV: listed as budget-level_plan_l3 |
| DR-2 | common mode and headroom under the shaped tails | node common-mode and VDS table in the datasheet (AFE decks `afe_op`, `afe_tbias` at tt, ss_hot and ff_cold with the corner's tail currents); the level_ratio row; `afe_temp` (output CM, least VDS margin, compression at each temperature) comes with the corners issue | at tt every tail VDS >= 0.289 V and every input device saturated at the outer peaks (datasheet table); level_ratio 0.892 at ss_hot against 0.90: open (pending), caused by gain-stage compression within the 0.22 V drop (budget-gain_compression) |
| DR-3 | thresholds drift while the levels stay flat | iref = 4 V_R/R_rppd with V_R a fraction of vdd (cells/tbias.sp): `tbias_dc` deck; lane rows at ss_hot and ff_cold run with the codes from 25 C; `afe_temp` threshold-to-level ratio and the fault `dac_shaped` come with the corners issue (pending) | iref x R_rppd within 0.17..0.43 % and DAC outputs within 0.06..0.37 % over -40..105 C (decks); the lane at ss_hot (105 C) and ff_cold (-40 C) with the 25 C midpoints: 0 symbol errors over 136 checked at each (`signoff sim` runs). afe_temp ratio and `dac_shaped` pending |
| DR-4 | nothing sets PHASE | `blocks` sweeps PHASE 0..31 over the pattern eye of the 25 C pulse response and prints the chosen `phase`; `lane` runs its bench clocks at that PHASE. The RTL scenario "PHASE reaches the bench clock port" comes with rx_regs (pending logic-regs) | PHASE 15 / 16 / 14 chosen at tt / ss_hot / ff_cold; pattern-eye minimum at it 75.9 / 70.5 / 74.3 mV (25 C pulse). Register path pending |
| DR-5 | a pinned roaming walk is taken as the level | rx_adapt is not built yet (pending logic-adapt); its RTL scenario comes with it | not built yet |
| DR-6 | calibration on a live input | rx_seq and rx_offset_cal are not built yet (pending logic-seq, logic-offset_cal); see also the second review, case 1 | not built yet |
| DR-7 | FAULT and mode changes are invisible | rx_gray drops rx_valid for two words on a slip change and the checker re-seeds: `tests/test_rtl.py` (slip change, run gap); the lane guard on RUN with cause 0 and the PHASE-write scenario come with rx_seq and rx_regs (pending) | slip and run-gap cases pass (32 passed in tests/test_rtl.py); the rest not built yet |
| DR-8 | ph3 -> ph0 retime path is 0.8 ns | rx_retime's capture plan (phase 0 -> ph2 -> ph0, 1 -> ph0, 2 -> ph0, 3 -> ph1 -> ph0): `tests/test_rtl.py` checks every SR bit's clock and capture time on the synthesised netlist (1.6..2.4 ns after evaluation, transfers >= 1.6 ns) and the capture window in simulation; the flow_setup and flow_hold rows come with the flow bench (pending) | capture plan passes in tests/test_rtl.py (netlist check and capture window); flow rows pending |
| DR-9 | trim range and step cannot both hold | slicer trim is 6 bits (trim5 sign): deck `bench/decks/slicer_trim.sp` prints step and range at each corner; the `slicer_trim` sign-off bench and the fault `trim_reversed` come with the calibration (pending) | step 2.36 / 2.04 / 2.59 mV and range +-65 / +-57 / +-73 mV at input CM 0.95 V (deck slicer_trim). Open: at the AFE's real output CM (0.95 V at ss_hot, 1.13 V at ff_cold) the designer's edited deck copies (not committed) gave a step of 2.87 mV at 1.05 V, ff_cold, over 2.7 mV (pending budget-slicer_trim_cm) |
| DR-10 | 10 dB variant loses 6 dB | not built yet (pending variant-10db, cell-ctle2) | not built yet |
| DR-11 | afe_temp never reaches 105 C | the afe_temp bench is not built yet (pending gain_temp); its temperature list will be explicit, -40, -25, ..., 95, 105 | not built yet |
| DR-12 | the model's noise assumption is unchecked | AFE pad-referred noise without the slicer: deck `afe_noise` (.noise, no KLU); the slicer's part and the afe_temp figure come with the corners issue | AFE alone 265 uV rms pad-referred (deck afe_noise); the slicer's 1.0..1.67 mV rms (deck slicer_noise) referred to the pad through the about -0.7 dB midband gain puts AFE + slicer at about 1.4 mV at tt (hand sum of the two figures), above the 1 mV that the model's SER row assumes: open (budget-slicer_noise) |
| DR-13 | CI cost | faults aim at short benches (none planted yet); lane run CPU time printed by `lane` (`cpu_s`); CI wall time in the README's results section | lane run 16.2..17.5 CPU-minutes against 15 (pending budget-lane_cost); CI wall time in the README |

## Second review of the plan (cases from reading; nothing was simulated by the reviewer)

| case | what held for the plan | test, run or rule | result now |
|---|---|---|---|
| 1 | A live input during CAL, or a source parked on L2 (67..93 mV at the slicers, inside the +-100 mV idle window), lets offset calibration trim against data, and ADAPT, which looks at phase 0 only, never sees a phase-1 middle slicer left 50 mV off. | Rule for rx_seq and rx_offset_cal: the idle check runs again after CAL, and the mean of the 13 trims must be below 30 mV; if either fails the trims are discarded and the sequencer returns to IDLE_CHECK, ending in FAULT NOT_IDLE at its time-out. RTL scenarios: data starting during CAL, and a source parked on L2, both end in NOT_IDLE. | not built yet (pending review2-case1) |
| 2 | A PHASE write moves every clock edge at once: a jump from 31 to 0 shortens one clk_w period from 6.4 to 5.625 ns and the ph2-to-ph0 transfer from 1.6 to 0.825 ns, which zero-delay RTL cannot show; rx_valid low for two words (12.8 ns) is shorter than the 24.8 ns a sampled symbol may take to leave the pipeline. | Rule for rx_regs and rx_gray: the PHASE port steps one code a word towards the written value; the flow times every path with 25 ps less than its nominal period; rx_valid stays low until the last step has left the pipeline, then the checker re-seeds. | not built yet (pending review2-case2) |
| 3 | Trimming at zero reference hides the outer slicers' offset at +-187 mV reference: steering lowers both pairs' gm and the capacitive trim counts for more; a trim found at 25 C is used at 105 C. | Rule for slicer_cal: find the trim at 25 C with zero reference, then measure the offset at the corner's temperature with references 0, +187 and -187 mV, and report the worst. The slicer deck `slicer_trim` measures the trim step at 0 and +187 mV reference now. | held: the trim step at +187 mV reference is 1.4 times the step at zero reference (3.28 against 2.36 mV at tt, the slicer designer's deck runs); still open, listed (review2-case3) |
| 4 | The latency budget left out the word-alignment slip: at slip 1 the oldest symbol waits 11.2 ns instead of 5.6 ns. | `lane` runs the logic at all 8 slips and prints `latency_ns` at the worst (`latency_worst_slip`); `tests/test_rtl.py` counts retime, transfer, Gray and output register at every slip against 16.0 ns. | fixed: latency_ns counted at the worst slip (7): 15.6 ns at tt, ss_hot and ff_cold (`signoff sim` lane runs); retime to output register 14.85 ns at slip 7 against 16.0 (tests/test_rtl.py) |
| 5 | Nothing defined the far end's common mode: a DC-coupled driver centred at 0.60 V would pull the pads far below the CTLE's 0.95 V input common mode, while a floating bench source shows nothing. | Interface limit (datasheet): far-end common mode 0.92..0.98 V, DC-coupled, 25 ohm common-mode source impedance. vcm in tbias is a class-AB driver for +-0.6 mA (`tbias_dc`). The lane's source is ground-referenced; `blocks` solves the operating point with the far end at 0.92 and 0.98 V and prints the pad common mode (`pad_cm_min_v`, `pad_cm_max_v`), judged by the project's own rows `pad_cm_low` and `pad_cm_high`. | fixed: pad common mode 0.933..0.965 V over the three corners with the far end at 0.92 and 0.98 V (`signoff sim` lane runs, `blocks` part); rows pad_cm_low and pad_cm_high met |
