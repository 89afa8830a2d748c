Design review table
===================

Every finding of the reviews of the plan and of the lanes, with
its failing case, its severity, the fix or the reason for none, the test or
run that covers it, and its result now. Severity: *high* breaks a row of the
specification or the training, *medium* breaks a budget or hides a failure,
*low* costs time or clarity. "CI run" is the sign-off run of ``.ci/run`` of
the first session of issue 7 (commit e5efa2e) unless a row names another
commit; "this session's runs" are the runs named in the README's results
section of issues 7 and 8 (second session);
a "sim run" is ``signoff sim signoff/lilpamrx.toml BENCH --corner C``. A result
that names no run is not claimed.

Review of the plan (before any circuit)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR-1
     - CTLE -6 dB and gains +3 dB put L3 at 330..390 mV, beyond the roaming DAC
     - high
     - AFE DC gain -4 dB; L3 200..280 mV at the slicer
     - ``blocks`` prints ``l3_mv``, ``isi_mv`` and the midpoints and stops when L3 + ISI > 300 mV or a midpoint leaves its DAC; ``tests/test_lane_script.py`` (l3_overflow case)
     - guard test passes; L3 + ISI 242 / 278 / 223 mV (tt / ss_hot / ff_cold) at 25 C with 80 UI pulses, inside 300 mV (CI run of c20def4); the guard stopped the 80 UI pulse on the earlier equaliser at ss (300.1 mV); L3 211 / 240 / 191 mV against the plan's window of 225..260 (revision 3; pending ``budget-level_plan_l3``); every midpoint inside its DAC
   * - DR-2
     - shaped tails pull gain2's CM down and compress the outer levels at ss_hot
     - high
     - gains by R_L/R_s, vcm 0.95 V from tbias, equal I*R_L, compression budgets
     - ``afe_temp``: output CM, least saturation and tail margins, compression at every temperature; datasheet CM and VDS table; level_ratio row
     - gain pairs' margins >= 0.094 V; the CTLE's pair 0.0001 V (tt) and -0.050 V (ff) at 1.14 V, 105 C, given up for its linear range (pending ``saturation_margin``); the CTLE's tail VDS 0.193 V at ss, -40 C (pending ``budget-tail_vds``); datasheet table; level_ratio 0.944 at ss_hot, met (this session's runs)
   * - DR-3
     - DAC current from the shaped bias moves the thresholds against flat levels
     - high
     - DAC steered current from the flat iref; train at 25 C, run at the corner's temperature
     - ``afe_temp`` row ``dac_drift``; lane rows at ss_hot and ff_cold on 25 C codes; planted fault ``dac_shaped``
     - dac_drift 0.18 / 0.06 / 0.43 % against 2 % (CI run); lanes at ss_hot and ff_cold on 25 C codes: 0 errors of 136 (CI run); ``dac_shaped`` caught by row dac_drift in the CI run (14.6..15.5 % on a copy, afe_temp)
   * - DR-4
     - nothing sets PHASE
     - high
     - ``blocks`` picks PHASE from the model's pattern eye and writes it through the registers
     - ``blocks`` prints ``phase``; RTL scenario "PHASE write in RUN"
     - PHASE 18 / 20 / 17 from the model's pattern eye, written through APB by ``train()``; RTL scenario phase_write passes
   * - DR-5
     - a pinned roaming walk is taken as the level
     - high
     - pinned walk ends in FAULT LEVEL_RANGE; conversions clamp with a status bit
     - RTL scenario "L3 beyond the roaming DAC"
     - RTL scenarios level_range (L3 360 mV: FAULT LEVEL_RANGE, thresholds untouched) and level_edge pass on the case file remade from the extracted CTLE (``python3 bench/rtl_bench.py``, this session); level_range first failed there (the walk pinned only in round 2, after round 1 had set thresholds) and a pin in either round now restores the reset thresholds; level_edge only at the bench's seed (pending ``rtl-level_edge_seeds``); the walk may go one code beyond each DAC end, so a level at an end is not averaged into the range
   * - DR-6
     - calibration on a live input trims against data
     - high
     - IDLE_CHECK before CAL, FAULT NOT_IDLE at its time-out
     - RTL scenario "data starting during CAL"
     - RTL scenarios data_in_cal and live_in_every_cal (NOT_IDLE after 4 retries) pass
   * - DR-7
     - FAULT and mode changes invisible; words during CAL go out as data
     - high
     - lane runs only after RUN with cause 0; rx_valid; PHASE and slip writes drop rx_valid and re-seed
     - RTL scenarios "ADAPT time-out", "PHASE write in RUN", "slip in RUN"; the lane's guard
     - RTL scenarios adapt_timeout, phase_write, slip_write pass; ``lane`` prints symbols_checked = 0 and errors = the planned count unless RUN with cause 0 (tests/test_lane_script.py)
   * - DR-8
     - ph3 to ph0 retime path of 0.8 ns
     - high
     - capture plan phase 0 -> ph2 -> ph0, 1 -> ph0, 2 -> ph0, 3 -> ph1 -> ph0
     - ``tests/test_rtl.py`` capture-plan netlist check; flow rows (next issues)
     - capture-plan netlist check passes (pytest); flow rows not built (pending)
   * - DR-9
     - trim range and step cannot both hold with 5 bits
     - medium
     - trim[5:0], step 1.8..2.7 mV, range >= +-55 mV
     - ``slicer_trim`` rows; offset_trimmed row
     - step 2.19..3.13 / 1.94..2.63 / 2.50..3.56 mV over input CM 0.85..1.15 V, range >= 55.1 mV; the largest step misses at tt and ff_cold (pending ``slicer_trim_step_max``)
   * - DR-10
     - the 10 dB variant loses 6 dB
     - high
     - ``ctle2`` cell, level plan restated
     - not built in this issue (pending ``variant-10db``, ``cell-ctle2``)
     - not built yet
   * - DR-11
     - afe_temp never reaches 105 C
     - medium
     - explicit temperature list, ends printed
     - ``afe_temp`` prints ``t_first_c`` and ``t_last_c``
     - ``t_first_c`` -40, ``t_last_c`` 105 at every corner (afe_temp sim runs)
   * - DR-12
     - the model's noise assumption is unchecked
     - medium
     - slicer noise <= 0.5 mV; AFE and slicer noise referred to the pad
     - ``afe_temp`` prints ``noise_pad_uv``; ``blocks`` prints SER at 1 mV and at the measured noise
     - pad-referred noise 1.40 / 1.08 / 1.66 mV rms against 1 mV (CI run of c20def4; the reshaped CTLE's lower gain at 312.5 MHz refers more of the slicer's noise to the pad): open (pending ``budget-pad_noise``); SER at 1 mV and at the measured noise printed by ``blocks``
   * - DR-13
     - CI cost near the limit
     - low
     - faults aim at short benches; lane run budget
     - ``cpu_s`` of every bench; CI wall time in the README
     - CI runs of b24fe06 and 0a5bb34: 36.7 and 30.2 minutes of wall, 191 and 170 CPU-minutes in the spec group (lane 23.0 / 27.5 / 28.5 CPU-min, over the plan's 20: pending ``budget-lane_cost``); slicer_cal 29 s a sample, dac_match 11 s; blocks four decks at a time; the flow runs outside CI (about 70 minutes)

Review of the first lane (revision 2 of the plan)
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR-14
     - static level ratio 0.72..0.80 at -40 C; L3 falls 10 % cold
     - high
     - linear range raised within the saturation margin; milder law
     - ``afe_temp`` rows ``level_ratio_cold``, ``level_ratio_hot``; ``make crossed``
     - static level ratio >= 0.966 at -40 and 105 C, every process, both supply ends; L3 drift up to 3.4 % at ff, -40 C (pending ``budget-l3_drift``); crossed corners in the datasheet
   * - DR-15
     - gain stages tied to the CTLE's 0.157 V drop compress 4.8..19 %
     - high
     - own linear range, gm*R_s >= 3
     - ``afe_temp`` compression and margins; level_ratio row
     - gain1 compression 0.86 % (ss_hot), gain2 1.37 % (pending); gm*R_s about 4.7 / 4.0 (by hand); with the CTLE redesigned the lane's level ratio is 0.944 at ss_hot (this session's runs)
   * - DR-16
     - the bias law is steeper than the gain needs
     - medium
     - one milder law for all stages
     - gain_temp row and its stretch row (``afe_temp``)
     - law 0.88 / 1 / 1.15; gain spread 0.27 / 0.22 / 0.18 dB, gain_temp and its stretch row met (afe_temp sim runs)
   * - DR-17
     - the level ratio measures the pattern's ISI
     - high
     - levels by least-squares fit to four level terms plus the ISI cursors
     - known-answer tests (linear waveform 1.000, known compression); level_ratio row
     - known-answer tests pass (tests/test_measure.py); the lane prints fitted and raw levels; level_ratio open
   * - DR-18
     - the DAC common mode cannot follow the AFE's
     - medium
     - each DAC's CM by a loop to vcmo
     - ``afe_temp`` row ``dac_cm``
     - DAC CM error 2.07 / 2.39 / 2.76 mV, 4.4 mV at ff 1.14 V (CI run of 1ca9173); 11.3 mV at one crossed corner (pending)
   * - DR-19
     - wires counted twice or drawn as kit capacitors
     - low
     - one plain C a wire, owned by the level that routes it
     - ``tests/test_wires.py``
     - tests/test_wires.py passes: 105 wire capacitors, no kit device, no pair counted twice
   * - DR-20
     - the model's error is a timing offset (pulses with clocks held low)
     - high
     - pulses with the clocks running, kickback removed, >= 30 ns; AFE static nonlinearity in the model
     - model_match row
     - clocked pulses at L2, kickback removed, 30 ns, plus the large-signal correction; with the CTLE no longer saturating, model_match 11.2 % at every corner on the schematic CTLE (CI run of 1ca9173), 14.2 / 11.8 / 9.6 % on its extraction (CI run of b24fe06), 11.9 / 9.0 / 8.1 % with this issue's equaliser and 80 UI pulses (CI run of c20def4): met
   * - DR-21
     - the clocks have no source impedance
     - low
     - bench phases through 100 ohm with 50 ps edges
     - the lane decks; clkbuf deck
     - bench phases through 100 ohm with 50 ps edges in every lane deck; clkbuf edge 29.9 / 39.2 / 23.3 ps
   * - DR-22
     - the sampling instant is assumed
     - medium
     - the slicer's effective instant measured at each corner, one clock schedule
     - ``blocks`` prints ``t_sample_ps``
     - ``t_sample`` measured by bisection of a +-10 mV step across the clock edge: 135 ps after the bench edge starts at tt; used by decks, analysis and the lane model
   * - DR-23
     - some tests cannot fail
     - medium
     - known-answer tests for every measurement
     - pytest (``tests/test_measure.py``, ``tests/test_model.py``, ``tests/test_channel.py``)
     - pytest known answers: level ratio 1.000 and a known compression, pattern eye, energy, latency, 1.5 Q(d/sigma), PRBS7Q typed in, channel pulse against FFT over 20 UI
   * - DR-24
     - shared build folder, 40 ps latency slip, silent paths
     - medium
     - own folder a run; errors and clamps fail or print
     - tests with garbled inputs
     - each run builds in its own folder; latency from the launch (40 ps mended); tests with garbled inputs pass
   * - DR-25
     - the SER estimate rests on noise the slicer does not meet
     - medium
     - SER printed at 1 mV and at the measured noise
     - ``blocks`` ``ser_log10``, ``ser_measured_log10``
     - ``ser_log10`` -102.5 / -66.0 / -108.2 and, at the worst phase's thresholds with the measured noise, ``ser_thresholds_log10`` -80.7 / -60.1 / -79.8 (CI run of c20def4)
   * - DR-26
     - DAC matching unverified
     - medium
     - one shared reference, larger units
     - ``dac_match`` row ``dac_gain_match`` (30 samples at tt)
     - dac_gain_match worst 1.44 % over 30 samples at tt (sim run; CI run in the README)
   * - DR-27
     - rows shown as met under other conditions
     - medium
     - every row states its condition
     - README and datasheet
     - README and datasheet state every row's condition: the CTLE's compact extraction, codes from the logic; the datasheet gives each lane row on schematic and extraction at every corner

Review of revision 2
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR-28
     - a common-mode step puts gain1's pair into triode when hot
     - high
     - >= 0.05 V saturation margin at both temperature ends, every process, both supplies
     - ``afe_temp`` row ``saturation_margin``
     - gain1 and gain2 keep >= 0.094 V; the CTLE's pair 0.0001 V (tt) and -0.050 V (ff) at 1.14 V, 105 C since its drop went to 0.19 V for its linear range: open (pending, six sizings recorded in the datasheet)
   * - DR-29
     - offset calibration cycles for ever on a quiet link with an AFE offset
     - high
     - judge a live input by the trims' spread about their median; count CAL retries
     - RTL scenarios "common 35 mV offset" and "data starting during CAL"
     - RTL scenarios common_offset (35 mV on all 13 slicers: RUN) and live_in_every_cal (FAULT NOT_IDLE after the retries) pass
   * - DR-30
     - CI cost about 70 minutes
     - medium
     - vote-count register, offsets by bisection, per-bench budgets
     - ``cpu_s`` of every bench; CI wall time
     - vote-count register (the bench sets 1); slicer_cal 15 CPU-s a sample in the CI run of 5e7b13a (its four bisections in one clocked transient, a step a cycle, 0.39 mV cells; 30..43 before), dac_match 8 CPU-s a sample (every code from the bit weights); every bench prints ``cpu_s``; CI wall time in the README
   * - DR-31
     - the row meant to catch ``dac_shaped`` fails on a clean design
     - medium
     - the fault's row judges each DAC's own drift at a fixed code
     - ``afe_temp`` with and without the patch (fault ``dac_shaped``)
     - dac_drift on the clean design 0.06..0.43 % (CI run); with the patch 14.6..15.5 % (afe_temp on a copy); the fault caught in the CI run, and again in the CI run of commit 1ca9173 (15.6..16.0 % on the copy)
   * - DR-32
     - ``ctle_cap_units`` would not reach an extracted netlist
     - low
     - the patch changes schematic and layout together once the CTLE is drawn
     - ``signoff run signoff/ctle.toml`` with the patch on a copy (its faults group), and the lane's fault ``ctle_cap_units``
     - the patch changes ``cells/ctle.sp`` and ``layout/ctle.py`` together; on a copy LVS still matches and the extracted peaking falls to 0..0.26 dB, caught by ``ctle_peaking`` (CI run of b24fe06: faults 2 of 2); in the lane's configuration the fault rebuilds the compact extraction (``make extracted``), but its row model_eye fails on the clean design, so that catch is not counted (pending)

Review of the trained lane
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR-33
     - the CTLE is a mid-band shelf (zero 103 MHz, poles 263 MHz and 1.27 GHz) that over-corrects post-cursor 2 and leaves the channel's tail: PRBS7Q opening 0.47 / 0.37 of the ideal eye
     - high
     - CTLE reshaped (Cs straight across the sources, Cf past the level shift, Cx across the drains: zero about 360 MHz, poles 1.2 and 2.7 GHz, tt, drawn); a low-frequency shelf in gain1 (zero 20..30 MHz, 3 dB); ``model/equaliser.py``
     - ``blocks`` prints the lane model's and the equaliser's PRBS7Q opening over the ideal eye; ``make equaliser``; eye_height and mid_eye_width rows; ``signoff/ctle.toml``
     - opening 0.83 / 0.72 / 0.78 (lane model) and 0.848 / 0.745 / 0.815 (form fitted to the AFE) at tt / ss_hot / ff_cold; eye_height 106.2 mV and mid_eye_width 0.74 UI at ss_hot, met (CI run of c20def4); 0.72 at ss_hot is under the review's 0.75 (pending ``budget-prbs_opening``); the CTLE's peak and 625 MHz boost leave the plan's window at ss_hot and ff_cold (pending ``budget-ctle_shape``), its locked peaking met
   * - DR-34
     - a 30 UI pulse leaves about 0.07 L3 of tail out of the model; the lane's 24-symbol preamble starts the pattern from rest
     - medium
     - 80 UI pulses: a 16 UI clocked head spliced onto an unclocked tail; 64 symbols with the clocks held before the 24-symbol lead
     - ``blocks`` prints ``pulse_len_ui``, the tail beyond the clocked window and the pulse, and the model's eye with the whole history against the preamble's; ``tests/test_model.py`` (splice, stream from rest, preamble loss)
     - 80 UI; tail beyond the pulse 2.15..2.19 mV; preamble loss 0 mV at every corner (CI run of c20def4); the splice against 80 UI clocked at tt: cursors within 0.27 mV summed, pattern eye within 0.02 mV (a run outside CI on the cells before the reshape)
   * - DR-35
     - the eye rows read the opening between levels, not the eye at the trained thresholds (30.4 mV at tt against an opening of 53.9 mV)
     - high
     - ``lane`` prints the smallest eye at each phase's trained thresholds, each phase with its own trims, and the model's at the same thresholds
     - project rows threshold_eye and threshold_eye_match; ``tests/test_measure.py`` (the eye at the thresholds of a synthetic waveform)
     - threshold_eye 97.7 / 105.9 / 85.4 mV and threshold_eye_match 4.30 / 2.00 / 0.28 %, both met (CI run of a535ae5); the match was 24..37 % before the lane model took the evaluating slicers' dip at the instant (6.0..7.4 % of the node's value, measured from the clocked against the unclocked pulse and folded into the static curve; ``blocks`` prints ``instant_dip_*_pct``; ``tests/test_model.py``)
   * - DR-36
     - 136 noise-free symbols show little margin: the model's SER at ss_hot was 10^-9.45
     - high
     - the model's SER at the trained thresholds of the worst phase, measured noise, 8 ps rms RJ
     - project row ser_thresholds (``blocks``)
     - log10 SER -80.7 / -60.1 / -79.8, met (CI run of c20def4)
   * - DR-37
     - thresholds at the midpoints of level medians miss the eye centres and drift with temperature
     - high
     - the equaliser tightens each level's spread (issue 14); background adaptation in RUN: the roaming walk goes on and a threshold moves one code when its midpoint has lain more than 1/2 LSB away for TRACK.PERSIST passes (register TRACK); the benches train at 25 C, then track 20,000 words on the lane model at the corner's temperature and read the codes back through APB
     - threshold_eye and ser_thresholds rows on the tracked codes; RTL scenarios warm_up_drift (levels +5 % in RUN), drift_untracked (TRACK.ENABLE clear), cold_to_hot (trained on the ss model at -40 C, run at 105 C), level_jump_in_run (FAULT LEVEL_RANGE, thresholds as they were); ``blocks`` prints the 25 C and tracked codes, the words tracked, rx_valid's low words and errors
     - threshold_eye 97.7 / 105.9 / 85.4 mV, ser_thresholds log10 -66.5 / -53.2 / -70.0, met; tracking 20,000 words with rx_valid low 0 words and 0 errors at every corner; codes (HI / LO / MID) 16 / 16 / 16 -> 16 / 17 / 15 at tt, 20 / 19 / 16 -> 20 / 20 / 16 at ss_hot, 14 / 14 / 16 unchanged at ff_cold (CI run of a535ae5); rtl scenarios 25, failures 0
   * - DR-38
     - a trim found at zero reference is used at 130..190 mV, where its weight has grown (step 2.42 -> 3.13 mV at tt)
     - high
     - a trim whose weight does not depend on the reference: three attempts with a trim in series with the reference (commits 02596c2..934a98c, not taken), none kept: the raised gate runs out of headroom at 1.00 and 1.15 V input CM
     - ``slicer_trim`` at references 0, +-187 and +-300 mV, at 25 C and the corner's temperature (issue 22; rows slicer_trim_step_min, _max, _range); offset_trimmed over 30 samples a corner
     - not reached: the capacitor trim stays; its step 1.71..5.61 mV over CM, reference and temperature against 1.8..2.7 mV, range 50.2 mV at ss, 25 C (CI run of 448e52c; the three rows pending); offset_trimmed met since DR-46 (CI run of 448e52c); the series trim gave 14.16 mV at ss_hot
   * - DR-39
     - the logic's flow cannot close nor run inside CI (setup -1.08 ns, about 70 minutes)
     - high
     - rx_adapt's sign-sign step decided from a balance accumulator (no multiply) and applied a word later, the pin count an up/down count, the round's end over four registered stages; rx_seq's median and spread checks serial; the checker's prediction registered; synthesis at the word clock's period with area recovery, utilisation 35, density 0.50, 4 threads; USE_FILL with the project's fill rules and the kit's filler for Activ and GatPoly; the kit's LVS in flat mode (about 5 minutes)
     - the ``flow`` bench in ``signoff/lilpamrx.toml`` (rows flow_setup, flow_hold, flow_drc, flow_lvs; it prints its wall time and CPU); ``tests/test_flow.py`` (its readers)
     - setup +0.224 ns, hold +0.112 ns, LVS 0 errors, DRC 0 markers of the kit's full rule set (decap cells in every other row before detailed routing, metal fill over the die: Activ 36.6 %, Metal2 38.0 %), met; 9,248 instances; 42.6 minutes and 106.8 CPU-minutes against 15 and 60 (pending ``budget-flow_cost``: the kit's extra-rules deck about 19 minutes on one core, half of it its latch-up rules), so CI took 63.1 minutes (CI run of 5e7b13a; 65.3 in that of a535ae5 with 2 density markers); with the flow's rows first in the lock (DR-58), the flow took 20.0 minutes and 44.2 CPU-minutes and CI 22.6 minutes (CI run of fc79647, alone on the machine)
   * - DR-40
     - two channel variants and the flow do not fit CI's budget
     - medium
     - per-bench budgets; cheaper simulation: blocks' clocked head 16 UI spliced onto an unclocked tail, held clocks in the lane's preamble; since issue 15 afe_temp's operating points from the rest point's node values, slicer_cal's offsets in one clocked transient, the rtl bench's scenarios in one simulator process each, the slicer noise deck stopped after its instant, 56 held symbols; pytest beside sign-off
     - ``cpu_s`` of every bench; CI wall time in the README
     - one variant (CI run of fc79647, alone on the machine): lane 8.6 / 9.4 / 9.9 CPU-minutes against 20, blocks 1.9 / 3.2 / 3.2 against 8, afe_temp 3.3 against 9, slicer_cal 10.0 against 30, slicer_trim 1.7 against 5, dac_match 2.1 against 5, rtl 0.8 against 3, the flow 44.2 against 60, all met; afe_offset 1.2; 99.3 CPU-minutes before the faults; CI 22.6 minutes; the flow's wall 20.0 minutes against 15 (pending ``budget-flow_cost``); the CI run of 5e7b13a, beside two design runs, took 63.1 minutes and 241 CPU-minutes; the 10 dB variant is issue 16

Review of revision 3
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR-41
     - the level plan left out the shelf's DC loss; DC sweeps read gain1's distortion too low
     - high
     - the gains carry the shelf's depth in band (gain1 +3.1 dB, gain2 +2.5 dB in band, gm R_s >= 3); the static decks short the shelf's capacitor
     - ``blocks`` ``l3_mv`` and its L3 + ISI guard; ``afe_temp`` static rows in band
     - L3 211 / 240 / 191 mV on the lane model (25 C), L3 + ISI <= 278 mV; tt and ff_cold under the 225 mV window (pending ``budget-level_plan_l3``); static level ratios >= 0.936 in band (CI run of c20def4)
   * - DR-42
     - the CTLE's 6.5 dB at 625 MHz was impossible with its zero and poles
     - medium
     - the CTLE about 4 dB at 625 MHz, the AFE about 6..6.5 dB over its DC gain
     - ``ctle_block_ac`` prints the boost at 625 MHz and the peak frequency beside the locked peaking
     - CTLE 4.62 / 5.72 / 3.39 dB (CI run of c20def4); AFE 6.51 / 7.45 / 5.41 dB (design-time runs on the extraction); ss_hot and ff_cold outside (pending ``budget-ctle_shape``, ``budget-afe_shape``)
   * - DR-43
     - a trim beside the reference pair cannot be calibrated at zero reference
     - high
     - as DR-38; the budget of a step within +-5 % of its zero-reference value withdrawn by DR-46
     - as DR-38
     - as DR-38: not reached; the budget no longer judged
   * - DR-44
     - threshold errors counted once in the eye budget; a hysteresis wider than the drift
     - medium
     - displacements counted twice (threshold_eye >= 60 mV); a 1/2 LSB band with a persistence count (TRACK.PERSIST, 3 at reset)
     - threshold_eye row; RTL scenarios warm_up_drift and drift_untracked
     - threshold_eye met at every corner; both scenarios pass (CI run of a535ae5); no scenario of a midpoint dithering at the band's edge yet (it needs about 8,500 words)
   * - DR-45
     - the CPU plan did not add up; 80 UI clocked pulses would cost about 23 CPU-minutes
     - medium
     - a short clocked pulse spliced onto an unclocked tail; the 10 dB rows on a parameter (issue 16)
     - ``cpu_s`` of every bench in the CI run
     - blocks 5.6 / 9.9 / 10.1 CPU-minutes with 80 UI pulses (CI run of c20def4; 16 UI clocked)

Review of the tracked lane and its flow
---------------------------------------

Issue 21 took DR-47, DR-48, DR-50, DR-54, DR-58 and the measurement of
DR-59; the rows whose work belongs to later issues read "not yet". The CI
run named here is that of issue 21, commit fc79647.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR-46
     - a trim found at zero reference over-corrects at the threshold (1.64 mV a code at zero reference, 2.42 / 2.60 at +187 / -187 mV and 105 C), and the offset itself moves with the reference
     - high
     - attempts 2 and 3 at the slicer, chosen on slicer_cal's Monte Carlo (one shared tail, tails at 4 x area, a finer trim step, or these together); the step's budget within +-5 % of its zero-reference value withdrawn
     - offset_trimmed over 30 samples a corner, each attempt recorded (the failure notes, issues 22 and 33); 300-sample runs a corner (``make offset-run``)
     - attempt 2 kept: tails 10 x 0.52 um (4cc156e), offset_trimmed 9.96 / 8.79 / 11.13 mV (CI run of 448e52c), 0 of 300 over 12 mV at ss_hot (worst 11.52; 2 of 300, 13.48 mV before) and at tt and ff_cold, clock buffers 4 x (their 0.2 mW budget pending); attempt 3 not taken: one shared tail (36bbc70), 14.65 mV at ss_hot in CI's draw, the pairs' mismatch then acts as a reference CM error; a finer step not tried (below the 1.8 mV minimum); since issue 30 judged on the driven bench with the kickback return; since issue 33 the pairs 6 x 0.18 um for their linearity at the references: 8.40 / 8.01 / 8.79 mV (CI run of bce1024), 0 of 300 over 12 mV at each corner (``make offset-run`` of 7014d84)
   * - DR-47
     - slicer_cal searched at the corner temperature's common mode (0.852 V at ss_hot) while the logic trains at 25 C (0.894 V)
     - medium
     - the search at the AFE's output CM at 25 C on the corner's process and supply, the measurement at the corner temperature's; both from the AFE's operating points in the same sample
     - ``slicer_cal`` prints ``search_cm_v`` and ``measure_cm_v``; ``tests/test_sample_benches.py``
     - offset_trimmed 8.79 / 9.96 / 9.57 mV (tt / ss_hot / ff_cold), met; search CM 0.882..0.902 V against the measurement's 0.841..0.859 V at ss_hot, 0.961..0.982 against 0.995..1.018 V at ff_cold (CI run of fc79647); over 300 samples at ss_hot 2 of 298 over 12 mV against 15 of 298 before (design-time run of 8aef646)
   * - DR-48
     - threshold_eye's min of 60 mV could not catch a 12 mV trimmed offset counted twice
     - high
     - the row's min at the plan's 84 mV
     - threshold_eye at every corner
     - 95.6 / 106.1 / 84.6 mV at the 84 mV min, met; ff_cold by 0.6 mV (CI run of fc79647); the 10 dB variant not yet (issue 16)
   * - DR-49
     - model_match compares the lane with a refit of its own pattern
     - medium
     - the static curve fitted on another pattern
     - model_match and threshold_eye_match
     - not yet (issue 23)
   * - DR-50
     - the lane is too dear for two variants (4.7 CPU-s a clocked UI at a 20 ps step cap)
     - medium
     - a zero-valued PWL source with a corner at each sampling instant (the bench stops if an instant is not a computed point), the step cap 20 -> 30 ps (40 and 50 ps took as many iterations), 131 planned symbols (128 checked), no source corner where a symbol repeats
     - the lane's ``cpu_s`` at every corner; the samples at the instants against the earlier deck's (``samples.txt`` in the run folder)
     - lane 8.6 / 9.4 / 9.9 CPU-minutes a corner with its blocks, met against 20 and issue 21's 12 (CI run of fc79647, alone on the machine); the transient 15.6 % / 12.3 % cheaper at tt / ss_hot at the same load; the samples moved 1.94 mV at tt and 0.81 at ss_hot against the 20 ps deck, over the 0.3 mV asked, because the 20 ps deck's own samples lie up to 2.3 mV off a 10 ps reference and the new ones 0.41 mV rms (pending ``budget-lane_samples``; design-time runs of b0d4f10 and 5583e65)
   * - DR-51
     - overriding the codes in RUN takes the link down
     - high
     - tracking stops while overridden; the idle window's code first
     - RTL scenario: override held in RUN
     - not yet (issue 23)
   * - DR-52
     - the PRBS checker is not re-seeded after retraining
     - high
     - the checker held unseeded outside RUN
     - RTL scenario: restart, then 0 errors in RUN
     - not yet (issue 23)
   * - DR-53
     - CHECKED saturates after 3.44 s and only rst_n clears it
     - low
     - CTRL.RESEED clears CHECKED and ERRORS
     - RTL scenario: counts cleared by RESEED
     - not yet (issue 23)
   * - DR-54
     - the flow's timing passed a design with no constrained path; setup judged at the slow library only, hold at the fast only
     - high
     - the bench prints no figure and exits non-zero on no path, a slack beyond +-1e3 ns or an unconstrained endpoint (``check_setup -unconstrained_endpoints``); setup and hold each the worst of both libraries; max slew, capacitance and fanout violations counted (row flow_electrical, max 0); the check found bias_ok's synchroniser unconstrained, now timed under its bound
     - ``tests/test_flow.py`` with three short recorded logs (no path, one unconstrained endpoint, a normal run); the ``flow`` bench
     - setup +0.224 ns and hold +0.112 ns, each the worse of both libraries, electrical violations 0, DRC 0, LVS 0, met (CI run of fc79647); the three recorded logs give no figure, no figure and the figures (``tests/test_flow.py``); bias_ok's synchroniser, found unconstrained, now timed under its bound
   * - DR-55
     - a STEPS write during a walk wraps its count
     - medium
     - STEPS and PERSIST taken at the start of a walk
     - RTL scenario: STEPS written mid-walk
     - not yet (issue 23)
   * - DR-56
     - the tracking test cannot fail (1,000 words, about one pass)
     - medium
     - 4,000 words and a move required
     - the test on a copy with tracking off
     - not yet (issue 23)
   * - DR-57
     - the trim step is judged at 1.15 V, above gain2's highest CM
     - low
     - none: 1.15 V stays as the row's upper CM, a margin over the supply ends
     - slicer_trim rows
     - slicer_trim_step_max 3.13 / 3.56 mV at tt / ff_cold stays pending (CI run of 5e7b13a)
   * - DR-58
     - the flow started 13 minutes into CI, after the lanes
     - medium
     - the lock lists the flow's rows first
     - CI's wall time in the README, with the flow's start and end
     - the flow started 19 s into CI and ended 20.3 minutes in; CI 22.6 minutes (CI run of fc79647, alone on the machine; 63.1 minutes in that of 5e7b13a beside two design runs); the flow's own wall 20.0 minutes against 15 (pending ``budget-flow_cost``)

Review of revision 4
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR-59
     - the calibration puts the AFE's output offset into every trim at zero reference, where the trim weighs 1.3..1.5 x at the outer thresholds, and no bench measured it
     - medium
     - measured over mismatch and carried into the eye budget (issue 21); the lane model's slicers carrying it and an RTL scenario at 1 and 3 sigma (issue 23); an AFE offset correction once the specification stands
     - ``afe_offset`` bench, stretch rows afe_offset and afe_offset_sigma (30 samples a corner); ``tests/test_afe_offset.py``
     - the AFE's output offset worst / sigma over 30 samples 11.96 / 4.98, 14.03 / 5.68, 10.78 / 4.72 mV at tt / ss_hot / ff_cold (CI run of fc79647); 3 sigma 17.5..18.3 mV over 300 samples (design-time runs of c76e739) against the plan's 41 mV; 5.3..9.2 mV left at the outer thresholds at 3 sigma (datasheet); the RTL scenario not yet (issue 23)
   * - DR-60
     - a calibration switch in series with each slicer cannot meet both load and RC
     - medium
     - the search at the operating reference is not taken; the slicer attempts of DR-46 instead
     - none needed (the review's figures: 13 switches of 30 fF a side double gain2's 340 fF load)
     - not taken; DR-46's attempt 2 meets offset_trimmed without it
   * - DR-61
     - with the input off the bus for calibration, RUN's first word would carry calibration samples
     - low
     - moot with DR-60
     - none needed
     - moot
   * - DR-62
     - that calibration would break the cost budgets
     - low
     - moot with DR-60
     - none needed
     - moot

A held-out run of the slicer bench
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR-63
     - the offset row's 30 samples are one draw (15 of 298 samples over 12 mV at ss_hot), and the bench lost 2 of 300 samples to a missed stop
     - high
     - slicer attempts judged by the distribution (<= 1 % over 12 mV); the bench's stops made robust: a node tolerance of 10 uV (the lost samples were ngspice's "Timestep too small" in a metastable decision, mislabelled as a missed stop), each read a ``stop when time ge`` deleted once hit (a read passed over by 1.8 fs), ngspice's numerical stops named by ``run_deck`` and the deck run again at reltol 1e-4, then at a node tolerance of 0.1 mV
     - 300-sample runs of ``slicer_cal`` at tt, ss_hot and ff_cold; ``tests/test_numerical_stop.py`` replays samples 138, 292 and 53 (ss_hot)
     - 0 of 900 samples lost over 300-sample runs at tt, ss_hot and ff_cold (design-time runs of 68cc718; 3 finished on a retry); 0 over 12 mV at each corner, 1 / 2 / 1 over 10 mV, worst 10.74 / 11.52 / 11.13 mV
   * - issue 30
     - ideal sources hid the slicer's kickback; driven as in the lane, offset_trimmed 18..22 mV
     - high
     - MOS capacitors return the pairs' gate charge
     - ``slicer_cal`` drives as the lane
     - 8.01 / 10.35 / 8.79 mV (CI run of cd1986f)
   * - issue 33
     - over 300 samples at ss_hot the trimmed offset reached 16.2 mV: the pairs are not linear at +-187 mV
     - medium
     - pairs 6 x 0.18 um, finger capacitors for the noise
     - ``make offset-run``
     - 0 of 300 over 12 mV at each corner; worst 11.91 mV (run of 7014d84)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 22 20

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - 1
     - a live input during CAL or a source parked on L2 (inside the idle window) trims against data
     - high
     - idle check again after CAL; trims' spread about their median below 30 mV, else back to IDLE_CHECK; FAULT NOT_IDLE after the counted retries
     - RTL scenarios "data starting during CAL", "source parked on L2"
     - RTL scenarios data_in_cal, parked_l2 and parked_l2_window pass (the median limit, datasheet registers)
   * - 2
     - a PHASE write moves every clock edge at once; rx_valid low too briefly
     - high
     - PHASE steps one code a word; rx_valid held until the last step has left the pipeline; checker re-seeds
     - RTL scenario "PHASE write in RUN"; flow timing with 25 ps less (next issues)
     - RTL scenario phase_write passes (4 steps, rx_valid low until 5 words after the last step, checker re-seeded); flow timing next issue
   * - 3
     - trimming at zero reference hides the outer slicers' offset at +-187 mV, trimmed at 25 C and used hot
     - medium
     - ``slicer_cal`` measures at 0 and +-187 mV at the corner's temperature after a 25 C trim
     - ``slicer_cal`` rows (30 samples a corner)
     - ``slicer_cal`` over 30 samples a corner (CI run): 8.50 / 12.40 / 7.13 mV, the worst at -187 mV; ss_hot open (pending ``offset_trimmed``)
   * - 4
     - the latency budget left out the alignment slip
     - medium
     - latency at the worst of eight slips
     - ``lane`` ``latency_ns``; ``tests/test_rtl.py``
     - latency 15.65 / 15.70 / 15.63 ns at the worst of eight slips (CI run)
   * - 5
     - nothing defined the far end's common mode
     - medium
     - far-end CM 0.92..0.98 V, DC-coupled; vcm class-AB
     - rows ``pad_cm_low`` and ``pad_cm_high`` (``blocks``)
     - pad CM 0.933..0.965 V with the far end at 0.92 and 0.98 V; rows met
