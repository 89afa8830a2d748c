# Design failures

Each failure met while building lilpamrx: what went wrong, its cause, and the
fix. Newest issue last.

## Issue 3: the whole lane at tt

### Channel
- **Dielectric loss fitted too low (tan_d 0.002..0.013 in the ladder).** Cause: the first fit of the shunt R-C branches weighted the whole complex admittance, so the capacitive part dominated. Fix: fit the loss term alone, then set C exact at 625 MHz.
- **Ladder 0.2 dB off at 1 GHz.** Cause: a five-cell R||L skin fit left +-4% ripple. Fix: six cells, corner frequencies placed by least squares.
- **Pulse reference wrapped its tail.** Cause: a 25.6 ns FFT window for the pulse response of S21 folded the skin tail (0.4% of the level) back onto the pulse. Fix: a 102.4 ns window.

### Logic data path
- **Pipeline latency over 16.0 ns at the worst slip (found on paper).** Cause: the newer half of a word waited one more ph0 cycle in an aligned register. Fix: clk_w captures the newer half from the retimer's last register input (grp_d); 9.25..14.85 ns over the eight slips.
- **All eight slip tests ran at slip 0.** Cause: every stimulus line carried slip = 0 and overrode the harness's --slip. Fix: lines carry run, slip and reseed only where a scenario sets them; a test checks where each word starts.
- **A lint warning stopped every simulation test.** Cause: the harness was built with -Wall as fatal, so a patch that only left a signal unused failed all tests for the wrong reason. Fix: the harness builds with -Wno-fatal; lint is its own test.
- **The checker could seed into the PRBS lock-up state (found by reasoning).** Cause: an all-L0 word satisfies the recurrence. Fix: seeding requires a nonzero state.

### tbias
- **Shaped output 9.4 uA instead of about 23 uA.** Cause: a 25 um single-finger PMOS falls in another model bin (Vth 0.415 V against 0.354 V at 5 um). Fix: every mirror is built from identical unit fingers (m or ng).
- **4 mV temperature-dependent offset in the sensor loop.** Cause: the OTA loads ran at another current density than the mirror units. Fix: loads at the units' density (2.5 uA/um).
- **vcm OTA offset drifted 6.6 mV over temperature.** Cause: too little gain with L = 1 um loads. Fix: loads at L = 4 um; drift within 2 mV.
- **vcm replica of the CTLE input half circuit spread +-37 mV over corners.** Cause: its current source had no headroom at 0.19 V and its copy depended on drain voltage. Fix: vcm is a summing tap of U_FIX and V_R, buffered.
- **Class-A vcm driver drew 0.64..0.89 mA.** Cause: class A sized for the 0.6 mA far-end load. Fix: adaptive class-AB source, 0.14..0.18 mA quiescent.
- **vcm fell to 0.903 V at ff, 105 C, sourcing 0.6 mA.** Cause: the follower's gate needed more than the OTA's output ceiling (about 0.71 V). Fix: follower bulk tied to vdd (body effect adds VSG), width cut to 200 um.
- **27.7 uA drawn with en low.** Cause: the gate pull-up leaked through the vcm OTA's input pair. Fix: gate pulled to vss, series switch cutting the follower path.

### AFE (term, ctle, gain)
- **rppd instance with two pins.** Cause: the interface notes gave `XR a b rppd`; the kit's subcircuit has three pins (1 2 bn). Fix: `XR a b vss rppd w= l= b=0`.
- **Termination 107 ohm.** Cause: legs sized on sheet resistance alone; each end adds 35 ohm um / w of head resistance. Fix: l = 1.655 um, 100.0 ohm.
- **CTLE compression 0.97% with L = 0.5 um tails.** Cause: the source swing modulated the tail current. Fix: L = 1 um tails, 0.6..0.8%.
- **gain1 bandwidth 1.08 GHz.** Cause: gain2's gate capacitance (Miller Cgd and Cgs) on gain1's 157 ohm load. Fix: input pair 60 um a unit; 1.69 GHz.
- **CTLE load drop 0.222 V at ss_hot.** Cause: tails mirrored at x1.25 and R_L at wcs. Fix: 4.58 um load strips (104.5 ohm), Rs retrimmed; 0.218 V.
- **Compression deck's operating point failed.** Cause: stand-in bias outputs left on floating nodes. Fix: one B-source current a stage.

### Slicer and clock buffer
- **Offset over 5 mV from the SR latch.** Cause: the NAND SR latch loaded the latch nodes differently with its stored state. Fix: the latch-node-driven NMOS at the bottom of the NAND stack; the 2.7..4.5 mV of hysteresis left (the NAND PMOS turning on while the latch nodes dip to about 0.58 V) removed by two-inverter buffers.
- **15 mV offset at trim code 0.** Cause: NAND-decoded trim lines without decoupling recovered differently for each sign while the integrating node swung. Fix: a decoupling capacitor on each line; at about 4 times the bank, codes +0 and -0 still differed by 1.1 mV, so about 18 times (0.15 mV).
- **Trim range only 18 mV.** Cause: one capacitor bank steered through PMOS switches; the switch resistance times the bank lagged the 50 ps integration. Fix: one hard-wired bank a side.
- **Trim step 2.87 mV at ff_cold.** Cause: a 0.2 um trim unit. Fix: 0.18 um (2.59 mV at input CM 0.95 V).
- **Bench errors that were not the circuit's.** The hysteresis deck read the output 0.55 ns after the edge, so undecided comparisons at ss_hot read as -11.8 mV (fix: read at 1.05 ns, previous decision forced dynamically); the kickback deck counted the input step's lag through 120 ohm as kick (fix: measure inside evaluation windows only); the noise deck's zero-width current pulse got ngspice's default width (fix: 1 fs).

### Threshold DACs
- **Mirror drifted 0.68..1.07 % over temperature.** Cause: the reference cascode left the reference source 6..15 mV lower in VDS than the unit sources, worse when hot, with L = 1 um sources. Fix: L = 2 um sources and a 1.3 times wider reference cascode; 0.06..0.37 %.
- **Zero left 2.3 mV on a mismatched copy.** Cause: a 1 um PMOS short of about 3.7 kohm. Fix: 4 um, 0.71 mV on the same copy (scratch runs, not committed).

### Lane bench
- **blocks took over 20 minutes at tt.** Cause: `tran 2p ...` makes 2 ps ngspice's largest step (it defaults to the print step), so 2500 steps went into each 5 ns; and 65 operating points of the whole lane measured the DACs. Fix: a 20 ps print step (10 ps moved the tt eyes by less than 0.3 mV), and the DAC transfers from 11 codes of the AFE and DACs alone, with a fitted line (INL printed).
- **A printed figure was cut in two.** Cause: ngspice's warnings on stderr were merged into the same log as the printed figures. Fix: stdout and stderr kept apart, both searched for errors.
- **The lane's slicer bank had no supply (clock buffers stuck at 0 V, "singular matrix: check node {vdd}").** Cause: ngspice 45 renames a node to `{vdd}` on an instance line of more than 100 nodes when a `.param` of that name exists (the corner header's `vdd`); the slicer bank's instance has 107 nodes and the lane's 120. Fix: the lane's supply port and the bench's supply node are named `vddl`. (The behavioural stand-ins' expressions were first rewritten without the supply node while the cause was unknown; the stand-ins were removed in issue 7, when the lane's ports moved on.)
- **ngspice could not find the header from a relative run folder.** Cause: the bench wrote include paths relative to the folder it was started from. Fix: every path in a deck is absolute.

## Issue 7: logic, model and corners

### AFE and bias
- **Bleeders in the gain loads compressed more (3.9..9.2 % against 1.8..5.7 %).** Cause: on the rising side a PMOS bleeder sees only the drop less half the peak, about 0.09 V, and falls into triode. Fix: none kept; a level shift at the CTLE's output lets the gain stages take 0.27..0.28 V drops instead.
- **A common-mode step alone left gain1 at -0.035 V of saturation margin (ff, 105 C, 1.14 V).** Cause: gain1's gates sit at the CTLE's output CM while its drains fall by its own larger drop. Fix: the level shift at the CTLE's output, which moves with the same law as the drops.
- **The CTLE's pair has 0.006 V of margin at ff, 105 C, 1.14 V (row saturation_margin).** Cause: the gate rides at 0.98 + 0.225 V at ff hot while the tail needs room at ss cold, and the CTLE's linearity at cold wants the largest drop; three sizings tried (datasheet). Not fixed: listed in `signoff/pending`.
- **During the port change the lane wired icm into the DACs' vcmo pin.** Cause: the afe's port list and the lane's DAC lines changed in two steps. Fix: one change of the afe's ports and the Xafe line together; icm removed from tbias once no DAC used it.

### Logic
- **A source parked on L2 passed calibration and ended in CAL_RANGE with its trims kept.** Cause: about 71 mV at the slicers sits inside the idle window, and a live input moves every trim the same way, so the spread about the median stays small. Fix: a median limit (CAL register, 22 codes, about 50 mV, above the AFE's 3-sigma offset of 41 mV): a median at or past it counts as a live input, the trims are discarded and CAL retried, the last retry ends in NOT_IDLE.
- **The middle threshold landed 10 mV above the level midpoint.** Cause: a single roaming decision a sign-sign step follows the noise. Fix: each step follows the majority of 5 qualified decisions (ADAPT register); 6 mV left, from averaging only 16 positions.
- **The L3-beyond-reach scenario reached RUN.** Cause: its fixed L3 scale put L3 only 2 mV past the roaming DAC once PHASE came from the pattern eye. Fix: the scenario sets L3 at 360 mV; the near-edge case is its own scenario (RUN within 12 mV, or FAULT).

### Threshold DACs
- **DAC gain ratio reached 2.5 % over mismatch (sigma 0.9..1.0 %).** Cause: the kit applies one width error to an instance whatever its multiplier, so 0.5 um units spread 0.8 %. Fix: units w 1 l 16 and 4 um load segments; 1.44 % worst over 30 samples.
- **The two-pair common-mode sense saturated at +-157 mV (up to 24 mV of CM error at full scale).** Cause: each pair saw the whole output swing. Fix: the CM sensed by resistor averaging (R_S = 20 R_L).
- **CM sinks on the outputs changed the outer and roaming gains by -0.5..-0.7 % and carried their mismatch into the threshold.** Cause: their output resistance loaded R_L. Fix: the sink at a common node feeding both loads through R_C.
- **`zero` left up to 3 mV with mismatch.** Cause: each unit split between the two outputs. Fix: `zero` steers every unit into the common node, so outp = outn.
- **CM error -8.5 mV at tt.** Cause: the loop amplifier's input pair in triode under strong-inversion PMOS loads. Fix: weak-inversion loads.
- **The CM loop rang.** Cause: wide weak-inversion PMOS mirrors made a 10 ns pole. Fix: 8/2 mirrors and a 1 pF dominant pole; 76..246 ns to 1 mV after a 10 mV step.
- **A DC sweep across codes took about 290 iterations a point.** Cause: gmin stepping on every code. Fix: one `op` a code from node sets.

### Lane bench and model
- **Latency 40 ps long (DR-24).** Cause: the pad time was taken from the source's 50 % point, half the 80 ps edge after the launch. Fix: the pad time is taken from the launch.
- **The analog latency read 3.9 ns.** Cause: an SR edge near the end of the run was given to the sample one clock period early. Fix: each edge is matched to its own sampling instant; a test with uncounted edges.
- **Every operating point of the whole lane needed gmin stepping (10..14 s each).** Cause: the 13 slicers' latches have no defined DC state. Fix: the DC deck runs the lane without its slicer bank.

### Slicer
- **A threshold moved 0.8 mV with the time step.** Cause: ngspice's default tolerances. Fix: `reltol=1e-4 trtol=1` in the trim and hysteresis decks and benches; the first lane's trim and hysteresis figures were taken with the defaults.
- **1.5 mV of hysteresis at ss_hot after the latch NMOS grew to 3 x 0.2 um.** Cause: the larger latch nodes were not fully reset in the reset half. Fix: reset PMOS 0.5 um (decision at 5 mV, ss_hot, 497 ps).
- **Trimmed offsets up to 15.5 mV at +-187 mV reference (tt).** Cause: the two clocked tails' mismatch refers to the input when the reference pair is steered. Fix: tails 5 x 0.26 um; 8.3 mV on the same samples.
- **The largest trim step stays over 2.7 mV at tt and ff_cold (3.13 / 3.56 mV at input CM 1.15 V).** Cause: the step rises about 1.35 x with input CM at every corner, 1.84 x over corners and CM together, against the 1.5 x the window allows. Not fixed: current-source tails (1.23 x over CM) and trim capacitors on the latch nodes (3.3 x) were tried; listed in `signoff/pending`.

### Slicer calibration bench
- **A second transient in one ngspice run hung d_cosim's Icarus.** Cause: Icarus runs once a process. Fix: two ngspice runs a sample (search, then offsets), with a check that both drew the same mismatch.
- **The Verilog file was not found from a run folder with capitals.** Cause: ngspice lowercases the file name in the deck. Fix: a relative name; the bench fails on the message.
- **The first decision after the operating point differed by up to 2 mV at +-187 mV.** Cause: the slicer's nodes start from the DC solution, not from a reset half. Fix: two clock cycles a bisection step.
- **The lane's eye peaked 60..75 ps after the model's, and training put T_hi 20 mV above the real midpoint (84 % model error at tt).** Cause: the CTLE's pair steers its whole current on the boosted edges of the real pattern (its drains reach 215 mV where the linear response asks for 268 mV at tt), so every level arrives late; the model was built from an L2 pulse and the DC curve, which never see that. Fix: `blocks` corrects the model's pulse by least-squares pulses fitted to a full-swing and a tenth-swing pattern run and fits the AFE's curve to the full-swing run; 20.0 % at tt. The compression itself is open (pending).
- **On the tt lane model made by `make rtl-case`, three scenarios no longer tested their case.** Cause: the lane model clamped its AFE curve at the end of the measured table, so no scaling put L3 beyond the roaming DAC (level_range, level_edge); a 4-code PHASE move left the real eye (phase_write); 60 mV of DC shift kept the middle threshold inside its DAC (threshold_clamp). Fix: the curve continues with its end slopes beyond the table; PHASE moves 2 codes; the shift is 70 mV. threshold_clamp still fails (the middle threshold lands at 54 mV, unclamped): listed in `signoff/pending`.

## Issue 7, second session, and issue 8: the CTLE's linear range and its layout

### AFE
- **The CTLE compressed its boosted edges by 9..20 % and held the lane's level ratio at 0.846 (ss_hot).** Cause: its steering range, 2 x R_L x I_tail = 0.23 V, equalled the boosted output peak, so the pair steered its whole current on every large edge; the drop that would widen it had been held to 0.136 V for the pair's saturation margin at ff, 105 C, 1.14 V. Fix: loads 77 -> 115 ohm (0.19 V drop), Rs 205 -> 348 ohm, Cs 6.8 -> 4.0 pF with 2 x 20 ohm in series so that the pair stays degenerated on the edges, pair 300 -> 200 um, level-shift sink 0.25 -> 0.19 mA; lane level ratio 0.943 at ss_hot. The margin at 1.14 V and 105 C fell to 0.0001 V (tt) and -0.050 V (ff): a trade, recorded in the datasheet.
- **With the CTLE linear, the lane at ss_hot stopped at the level-plan guard: L3 + ISI = 339 mV against 300 mV.** Cause: the compression had been holding L3 down, and ss over-equalizes (post-cursors -43 and -35 mV on the small-signal pulse at ss, 25 C). Fix: the gain stages back to +1.0..+1.1 dB (R_s strips 3.4 -> 3.9 um and 2.95 -> 3.4 um) and 2 x 20 ohm in series with Cs (0.4 dB less peaking); 294.5 mV.
- **Moving the CTLE's zero did not lower the ISI at ss_hot within its peaking row.** A larger Cs (58.6..65 um) moved the peak to 310..400 MHz and raised the ISI; a smaller one (40..45 um) gave better eyes in AFE-only runs but 4.9..5.8 dB of peaking at ff_cold, under the locked 6 dB. The peaking spreads about 1 dB over corners with the Rs x Cs product; left as built.

- **On the extracted CTLE, L3 + ISI at ss, 25 C read 301.2 mV, over the guard again.** Cause: the extraction's wiring (58 fF on each drain against the schematic's 6 fF estimate) moved L3 and the ISI by 4 and 3 mV. Fix: gain2's R_s strips 3.4 -> 3.65 um (-0.28 dB); 293 mV. It cost the eye at ss_hot (54.3 -> 52.4 mV on the schematic CTLE) and one step of the middle eye's width (0.35 -> 0.344 UI).
- **The lane on the extracted CTLE did not finish at ss_hot in its 40 minutes.** Cause: the extraction brings about 330 finger-level transistors and 200 capacitors in place of the schematic's 9 devices, and the lane's transient at tt rose from about 18 to 33 CPU-minutes. Fix: none yet; the lane benches simulate the schematic CTLE (without its wire estimates, which LVS refuses) and the drawn CTLE is signed off on its own.

### Logic
- **The middle threshold did not clamp at 70 mV of DC shift, and ADAPT timed out at 80 mV.** Cause: round 1's walks counted only symbols that the reset thresholds called level k, so a level across a reset threshold was seen only in its tail and its walk parked at the threshold. Fix: round 1 walks on all phase-0 decisions towards each level's share ((2k+1)/8 below it) and round 2 stays qualified; a round with levels under 60 mV apart restarts, and the walk may go one code beyond each DAC end.

### Layout
- **`afe_temp` read the CTLE's tail VDS as 0 on the extraction.** Cause: its tail finder took every device with a drain on the pair's sources, and the extracted pair's dummies have drain, gate and source there. Fix: devices with drain equal to source are skipped.
- **A layout fault run on an already-patched copy ended in ERROR.** Cause: the faults group patches its own copy again ("1 out of 1 hunk ignored"). Fix: the planted bug is judged by its LVS item on a patched copy, and the faults group on the clean tree.

### Lane bench
- **`blocks` took 10..18 CPU-minutes against 8.** Cause: the four pattern decks and the AFE sweep simulated the four DACs (about 410 devices) that the slicer-input waveform does not need. Fix: a `lane_afe` subcircuit without the DAC cells (dacbias kept, the DAC gates as their capacitance); one pattern deck 108.6 -> 16.2 CPU-s at tt, its waveform within 1.5 uV.

## Issue 7, third session: CI time

### Lane bench
- **The lane's transient in two overlapping windows, run side by side, disagreed by 1.8 mV at the seam (tt).** Cause: the channel's pulse response has a long tail (0.85 mV at 16 UI, 0.46 mV at 24 UI, 1.2 mV summed beyond 32 UI), so a window that starts 16 symbols before its seam misses the older symbols' ISI: 6 mV at 4 symbols, 1.7 mV at 19. Fix: none in the bench; the transient stays one run, and `blocks` runs four decks at a time instead of two (the lane's block part at tt 3 minutes of wall time).

### CTLE extraction in the lane
- **`afe_temp` read the extracted CTLE's tail current as 1.58 mA against the schematic's 2.99 mA (tt, 25 C).** Cause: the bench takes as a tail only a device whose drain is written on the pair's source, and Magic writes 54 of each side's 114 tail fingers the other way round (drain on vss), so it summed 120 of 228 fingers; an operating point of the CTLE alone gives 2.949 mA on schematic and extraction alike. Fix: the lane's benches simulate a compact extraction (`layout/ctle_extracted.py`: the fingers of each array merged into one device, drain and source named as in the schematic, every capacitor kept), on which `afe_temp` reads 2.993 mA.
- **The lane on Magic's finger-level extraction overran its time** (above). Fix: the same compact extraction, 9 transistors from 342 fingers and the 197 wiring capacitors (808 fF); the lane at tt took 1123 CPU-s against the schematic's 1226 in the same conditions.

### Logic
- **On the lane model remade from the extracted CTLE (`make rtl-case`), scenario level_range ended in FAULT LEVEL_RANGE with round 1's thresholds in place.** Cause: with the larger ISI the L3 samples spread across the roaming DAC's end, so round 1's walk did not pin and set the thresholds; the walk pinned only in round 2. Fix: a pin in either round puts the reset thresholds back and clears STATUS.CLAMPED (DR-5: no level, no threshold); rtl 0 failures of 21.
- **`make rtl-case` stopped after its blocks run.** Cause: `signoff sim` exits 1 when a row misses (model_eye at tt), and the case was taken from the newest lane model anywhere under build/signoff. Fix: the target goes on past the sim's verdict and names the run's own lane model, which `--make-case` requires.

### The logic's flow
- **Setup slack -1.08 ns at the slow library corner.** Cause: rx_adapt does the whole sign-sign step in one word (the roaming decision against the level's Gray code, the counts, share x seen against the ones, the next place, the pin count and the level sums), and rx_seq's median search compares and counts 13 trims in one word. Fix: none yet; each needs a register stage (pending flow_setup).
- **The flow took about 70 minutes on 2 threads.** Cause: detailed routing alone took 36 minutes for 10,587 instances at 45 % utilisation. Fix: none yet; CI does not run the flow, which stands outside it as `make flow`.
- **bias_ok entered rx_seq's next state without a synchroniser.** Cause: the input comes from the bias, asynchronous to clk_w, so the state bits could disagree on its edge. Fix: two flops on clk_w ahead of BIAS_WAIT; rtl 0 failures of 21.

### Layout
- **The CI run of 6bd4027 ended SIGNOFF FAIL in the CTLE's configuration: the fault ctle_cap_units's build stopped with FileNotFoundError on /tmp/rfpmosHV_code_pre.py.** Cause: the kit's PCell library writes each preprocessed PCell module under a fixed name in the temp folder and removes it after import, and the two faults' copies made their layouts at the same time, so one removed the other's file (the CI run of b24fe06 passed the same step by chance; three concurrent runs here did not reproduce it). Fix: `layout/ctle.py` gives the PCell run a temp folder of its own; the GDS is unchanged cell by cell.

## Issue 14: the equaliser, the eye at the thresholds, a trim that holds

### CTLE
- **The first reshape reached only about 5.6 dB at 1.45 GHz.** Cause: the level shift's 547 ohm into gain1's gates was a 1.0 GHz pole, and the 2 x 20 ohm in series with Cs capped the degeneration's pole at about 2.5 times the zero. Fix: a capacitor across each level-shift resistor (Cf), the series resistors removed, a small capacitor across the drains (Cx) for the pole that ends the boost.
- **LVS swapped the plates of Cf.** Cause: cap_cmim's first node is its top plate. Fix: Cf1 and Cf2 list the output node first.
- **DRC TM1.b on the new capacitors.** Cause: the kit cell's TopMetal1 sits only 0.14 um inside a 28 um capacitor (0.5 um on the old 51.4 um one). Fix: the strap starts 2.0 um from the capacitor's edge.
- **The extraction took 0.5 dB of peaking and 15 % of the peak frequency.** Cause: about 75 fF of drain wiring a side. Fix: Cs, Cx and Cf sized on the extracted netlist.
- **The fault ctle_cap_units was caught on a broken layout.** Cause: the Cf row followed Cs's size and Cs's bottom-plate strap sat at a fixed height, so a small Cs left its plate open and shorted the row; the fault run judges only its own row. Fix: the row is anchored to the drain straps and a Metal5 strip runs down Cs's edge; the faulted copy is DRC and LVS clean.
- **`make tables` stopped with "printed no figure".** Cause: model/gmid.py's sweep decks wrote their table and printed no figure, which `run_deck` refuses. Fix: each sweep prints its point count.

### Gain stages and the shelf
- **A second top-level subcircuit in `cells/gain.sp` was dropped by the sign-off netlister, and `afe_temp` stopped with a KeyError.** Cause: the netlister keeps only the cell's own subcircuit and those under it. Fix: `gain` (gain1, with the shelf) instantiates `gain_core`, which gain2 uses alone.
- **A shelf switched by `.if` could not be built.** Cause: the netlister strips `.if` and `.endif` inside a cell. Fix: the same hierarchy.
- **`m=0` on the kit's rppd and cap_cmim stops ngspice ("incomplete or empty netlist").** Fix: not used; the static decks short the capacitor instead.
- **`afe_temp` read a level ratio of 0.63 and a margin of -0.16 V.** Cause: its DC sweeps shorted every kit capacitor in gain1, the source capacitor straight across the pair among them. Fix: only the shelf's capacitor is shorted.
- **gain2's wider pair (40 um, for the shelf's depth in band) cut gain1's bandwidth to 1.39 GHz.** Fix: a 180 fF source capacitor in gain1 (1.69..1.72 GHz).

### Lane bench
- **With the 80 UI pulse the ss_hot run of the old AFE stopped at the level plan's guard (L3 + ISI 300.1 mV against 300).** Cause: the tail beyond 30 ns adds about 7 mV of ISI. Fix: the reshaped equaliser (L3 + ISI 278 mV at ss, 25 C, CI run of c20def4).
- **The middle eye's width read "open to the end of the scanned range" at ss_hot.** Cause: the equalised eye outlasted +-0.5 UI about an off-centre sampling instant. Fix: the scan spans a whole UI either side.
- **Offline model runs billed idle BLAS threads (an SER of 9.6 CPU-s against 0.6).** Fix: `OPENBLAS_NUM_THREADS=1`, as the lane bench sets.
- **The preamble's loss first counted only closing eyes and read 0 on a case where the history opens one.** Fix: it counts both ways.
- **The CI run of af3eeab stopped in every `blocks` and `lane` run with a TypeError.** Cause: the pulse decks' transient, folded into one function, took the Lane object as `lane` while the tail passed its `lane="afe"` option through to it. Fix: the argument is named `bench` (c20def4).

### Equaliser model
- **The whole AFE's unbounded fit overflowed, and a shelf fitted at no depth (no defined zero) stalled it.** Fix: bounded fit; the bare form first, then each feature, kept only on a real fall of the error.
- **Equal high poles left the fit on a saddle.** Fix: in the whole AFE's fit the CTLE's second pole and the gains' poles are one value.
- **The choice between feature sets weighed degrees squared against dB squared, about 43 times too much phase.** Fix: nepers and radians.

### Slicer trim (not merged)
- **NMOS steering switches gated from vdd barely conducted at 0.7..1.3 V gate nodes.** Fix: PMOS switches.
- **Banks steered between the two reference gates hung a sign-dependent capacitance on them: with mismatch, codes +0 and -0 differed by 1.5 mV.** Fix: each gate its own banks.
- **Units switched off and on kicked their bias lines (about 1 us to recover), so the calibration kept bits a step late.** Fix: every unit runs and is steered.
- **Removing the capacitor bank left 15 fF on the integrating nodes: noise 1.66 mV and offset sigma 15.4 mV.** Fix: 8 fF MIM on each.
- **The trim in series with the reference collapses at 1.00 and 1.15 V input CM (-20..-69 % at +-187 and +-300 mV), and its trimmed offset at ss_hot was 14.16 mV.** Cause: the raised gate sits at CM + ref/2 + trim, within 0.1 V of vdd or above it, where no current source can feed it. Fix: none yet; the capacitor trim stays in the product, the attempts in commits 02596c2..934a98c (kept in the history, not taken) and in `signoff/pending` (slicer-trim_reference).

## Issue 15: the logic tracks temperature, the flow in CI

### Logic
- **The checker's counters, pipelined by a word for timing, broke the data path's known-answer test.** Fix: the prediction registered with the PRBS state and the error count's upper bits carry-selected, so the counts change on the same edge as before.
- **The registers scenario failed on the new TRACK register at 0x48 and on the roaming code moving in RUN.** Fix: the unmapped-address check reads 0x4C; the override-release check compares thresholds and trims, not the roaming code, which now walks in RUN.
- **In the level-jump scenario tracking followed the scaled levels before any pin.** Cause: a pass whose walk stepped beyond the roaming DAC's end still moved thresholds. Fix: such a pass moves nothing.
- **The walk then never pinned.** Cause: the jumped level's qualified decisions mixed L2 and L3, so the 16-step outward count stayed under 12. Fix: walks restart at the level means, and TRACK.PERSIST passes in a row beyond an end pin the walk (FAULT LEVEL_RANGE, thresholds as they were).
- **The warm-up drift scenario would have passed a logic that does not track.** Cause: its follow check allows one roaming code plus one DAC step (18 mV on the outer DACs), more than the 5 % drift moves a midpoint (about 7 mV). Fix (after the CI run of a535ae5): warm_up_drift and cold_to_hot also check that the outer thresholds moved and lie nearer their midpoints than the held codes would (rtl bench rerun: 25 scenarios, 0 failures).

### Lane model
- **Thresholds trained on the lane model sat about 6 % above the transistor eye's centres (threshold_eye_match 24..37 %).** Cause: the slicers in evaluation pull the shared node down by 6.0..7.4 % of its value for about 100 ps about their instant; the pulse deck, clocked at PHASE 0, kept that dip at PHASE 0's instants, while the lane samples at the trained PHASE, 175..275 ps later. Fix: the dip's depth is taken from the clocked pulse against the unclocked one, the pulse is given back without its dips, and the depth is folded into the static curve, so the model's levels are those the slicers see (1.9 / 2.2 / 0.4 % in design-time lane runs).
- **One dip was left in the splice's fade (0.22 mV) by a count error.** Fix: the clocked head's instants counted from its own clock start (0.03..0.05 mV).
- **`make rtl-case` lost its tt figures.** Cause: the ss_hot blocks run of the same target empties the bench's run folder. Not mended: the case files are written before the second run; a tt run's figures need a tt `blocks` run of their own.

### Flow
- **The project's metal fill rules were silently ignored.** Cause: the platform's configuration sets FILL_CONFIG after the design's. Fix: `override export` in `flow/config.mk`.
- **The kit's filler filled nothing on the logic.** Cause: it fills only inside a seal ring's hole. Fix: a temporary seal frame about the die, removed after filling.
- **The kit's filler read the wrong kit.** Cause: `$PDK` names another kit on this machine. Fix: the bench sets `PDK=ihp-sg13g2` for it.
- **Flat LVS said "Netlists don't match" with no mismatched net.** Cause: flat extraction merged the leaf cells' pin labels into the top port names (`X|trim[75]`). Fix: LVS reads a copy without the leaf cells' labels; the top cell's labels stay.
- **The kit's LVS script exits 0 on a mismatch, and its DRC script carries on past a crashed part.** Fix: the bench reads the LVS database and fails when its count and the log's verdict disagree; it fails on a DRC part's exception and ends the whole process tree of a failed step.
- **Metal fill over the die put an M2Fil.c marker beside a Metal2 port at the die's edge.** Cause: density fill over the die keeps no spacing to the ports' shapes. Fix: fill shapes within the fill spacing of a port's shape are deleted (`flow/die_fill.tcl`).
- **Decap cells alone could not fill three-site gaps (DPL-0002).** Fix: the decap hook fills with decap_4, fill_2 and fill_1, then removes the two fillers.
- **Every decap was kept, whatever its row.** Cause: rows were matched by instance origin, which misses flipped rows. Fix: match on the bounding box's bottom edge.
- **The decaps were missing from the LVS netlist.** Cause: `write_cdl` treats decap_4 (a core spacer) as physical only. Fix: the bench adds them to the top circuit.
- **Decaps in three rows of four made the kit's extra-rules deck 70 % slower.** Cause: its latch-up rules grow every contact inside its source or drain step by step (29 steps of 0.21 um), so each step's cost follows the contact count (690k -> 861k). Fix: decaps in every other row (Activ 36.6 %, deck time as before).

### Cost
- **afe_temp spent most of its time solving each ac and noise operating point from zero by gmin stepping (335..435 iterations each).** Fix: a small deck solves the 25 C rest point once, and the main deck starts every point from its node values (5..30 iterations).
- **Operating points started from those values stopped up to 2e-4 off (the old deck's DC figures up to 5.5e-4).** Cause: Newton stops within reltol 1e-3. Fix: reltol 1e-5, within 0.01 % of a 1e-7 run.
- **Seeding dac_match's points from code 0's nodes sent the other 11 to gmin stepping.** Cause: the unit cells' inner nodes start from code 0's state. Not kept.
- **slicer_cal's one-transient measurement reported 29 analyses where one was expected.** Cause: ngspice announces the analysis again at every resume. Fix: the bench expects one a cycle.
- **A decision from rest differed from a clocked one by 0.1..0.5 mV.** Cause: the tail nodes sit at 0.856 V at rest and 0.666 V after clocking. Fix: the first cycle of the measuring transient is dropped, and three after its trim change.
- **Reading the slicer 3.2 ns after a trim change moved a threshold 2.6 mV.** Cause: a trim line switching off settles in several ns, not the 1 ns the loop's comment said. Fix: SETTLE stays 1 and the comment gives the measured reason.
- **A new cocotb runner can't run a build made by another (`'Icarus' object has no attribute '_vhdl_sources'`).** Fix: the runner that built is handed to the workers.
- **Reading the 78-bit trim bus through `is_resolvable` built an object a bit, every word.** Fix: the rtl loop reads the simulator's bit string.
- **OpenBLAS's idle threads spun in every bench process and billed their cores.** Fix: one BLAS thread, set before numpy loads.
- **CPU seconds on the shared machine varied about 15 % for the same work.** Fix: small changes compared by instruction counts (callgrind) and by before/after pairs run back to back.
- **Eight fewer held symbols before the lane's lead moved the per-phase eyes by up to 0.8 mV.** Cause: other pattern symbols were then sampled. Fix: the stream starts 8 symbols into PRBS7Q, so the sampled, checked and energy symbols are the same.
- **`noopiter` on the slicer noise deck moved ff_cold's SER at the thresholds.** Cause: slicer noise 1.3102 -> 1.3112 mV, with no iteration saved. Fix: `noopiter` on the lane's decks only.
- **A second `signoff sim` of one bench from one tree emptied the run folder of every corner.** Fix: copy the folder first, or give `--out`.
- **With pytest beside sign-off under `make -j2`, the flow bench's make of the stock flow inherited the jobs and raced its stages (no rule for 2_1_floorplan.sdc; the first CI run of the second session, stopped).** Fix: the Makefile runs sign-off without make's flags, and the flow bench drops them from its steps' environment.

## Issue 21: a cheaper lane, the flow first, benches at the right condition

### Flow
- **The flow's timing would pass a design with no constrained path (DR-54).** Cause: OpenSTA's worst slack is 1e39 with no path and the run exits 0; setup was judged at the slow library only and hold at the fast only. Fix: the bench prints no figure on "No paths found.", a slack beyond 1e3 ns or an endpoint that `check_setup -unconstrained_endpoints` names; setup and hold each the worst of both libraries.
- **bias_ok's synchroniser was an unconstrained endpoint.** Cause: bias_ok had its bound (set_max_delay) but no input delay, so its arrival carried no clock. Fix: an input delay on clk_w under the bound.
- **The die fill's port shortcut never skipped.** Cause: it took a port's largest distance to the die's edges, not the smallest. Fix: the smallest; the same 3 shapes removed (the kept 175,001 compared one by one), the loop 5.9 -> 1.1 s.

### slicer_cal
- **The 25 C trim search ran at the CM of the corner's temperature (0.852 V at ss_hot, where the lane trains at 0.892 V; ff_cold 1.008 against 0.971 V; DR-47).** Cause: one CM table, copied by hand from afe_temp at the corner's temperature, served both runs. Fix: the bench solves the AFE's operating point on the sample's header at 25 C and at the corner's temperature, and prints both CMs; at ss_hot 2 of 298 samples over 12 mV against 15 of 298 before (300-sample runs on the same seeds).

### The main job's progress
- **The first CI run of this issue (commit 5dba6fd) failed in pytest: the traced deck of `tests/test_follow.py` ended with signal 11.** Cause: ngspice 45's `trace` crashes when TERM is unset or `dumb`, as in CI's environment; the lane's transient would have crashed the same way in every lane bench. Fix: traced runs get TERM=xterm (`bench/ngspice.py`); the test passes under `env -i`.

### The lane's transient
- **The check that breakpoints move the lane's samples by <= 0.3 mV failed at tt (1.94 mV, eyes up to 1.69 mV).** Cause: each instant sits on the firing slicer's kickback (up to 0.5 mV a ps), and the 20 ps deck it was checked against interpolated its own samples up to 2.3 mV off a 10 ps reference. Fix: none to the deck, whose samples lie nearer the reference (0.41 mV rms); the miss stands in `signoff/pending` (budget-lane_samples).
- **A 40 ps step cap with breakpoints saved nothing over 30 ps.** Cause: rejected steps made up the difference (41,417 against 41,781 iterations), and the SR edges came 8 ps late. Fix: 30 ps.

## Issue 22: the slicer's offset at the threshold

### slicer_trim's cost
- **slicer_trim took 8.9 CPU-minutes in CI against its 5 (CI run of 448e52c; 1.7 before).** Cause: judging at the references and at 25 C too takes 15 conditions at tt and 30 at each other corner against 3, each 8 transients of 5 slicers. Tried: the read at 0.85 ns (-6 %, one cell moved) and nodesets on the latches (no gain), neither kept. Fix: none yet; pending `budget-slicer_trim_cost`.

### slicer_cal
- **Two of 300 samples at ss_hot were lost, one "a stop was missed", one a search that "did not end" (DR-63).** Cause: ngspice stopped the transient on "Timestep too small" in a metastable decision, about 0.4 ns after the clock edge with the tail node at 6 mV (sample 138's measure run at 86.9 ns, sample 257's search run at 45.3 ns); `run_deck` did not match "simulation aborted", so the measure run's later reads came from other times. Fix: `run_deck` raises a numerical stop on those lines, and slicer_cal runs at a node tolerance of 10 uV in place of 1 uV, under which both samples finished (3.71 and 11.52 mV).
- **A node tolerance of 10 uV still left 3 of 900 samples stopping (tt 194, ss_hot 53 and 155 in 300-sample runs of 8ef459c, each the measure run, "trouble with node xs.ts").** Cause: the same metastable decisions; 10 uV had been judged on 3 recorded stops and 8 other samples only. Fix: on a numerical stop slicer_cal runs the deck again at reltol 1e-4, then at a node tolerance of 0.1 mV, each named in a note; all three stops ran through on either, gear not on ss_hot 53.
- **A read was missed with no numerical stop (ss_hot sample 292 on the 4 x tails: "sum 1101.5 ns against 1085.5 ns").** Cause: a time point fell 1.8 fs before the read's breakpoint at 68.9 ns, the next one after the clock's edge, and `stop when time =` matched neither. Fix: each read is a `stop when time ge` 1 ps early, deleted once hit; the sample then read every decision at its time.

### Slicer tails at 4 x area
- **The untrimmed offset's sigma over 300 samples missed the plan's 12 mV at ff_cold (13.27 mV; 11.96 / 10.79 at tt / ss_hot; runs of 68cc718), while 30 samples gave 11.74.** Cause: the input pair and the latch set it, and the 4 x tails hardly moved it; 30 samples read it low. Fix: none in this issue; pending `budget-slicer_offset_sigma`.
- **The clock buffers lost their edge on the new tails (60.6 / 78.2 / 47.0 ps at tt / ss_hot / ff_cold against 40 ps; deck clkbuf_load).** Cause: the 10 x 0.52 um tails put 112 fF on each slicer's clk pin against 33 fF (slicer_power, tt). Fix: stage 1 4 x and stage 2 4.5 x, edge 28.6 / 37.2 / 22.7 ps, delay 94 / 119 / 76 ps; each buffer's power with its load 589 / 508 / 687 uW against 0.2 mW, which the slicers' clock alone (4 x 43..60 uW) exceeds.
- **The trim step rose over its 2.7 mV at ss_hot (2.63 -> 2.75 mV at 1.15 V CM; slicer_trim).** Cause, from the decks and not isolated by a run of its own: the longer tails discharge da/db more slowly (slicer_noise's window +2..8 ps), and a trim capacitor weighs more over a longer integration; tt 3.13 -> 3.31 and ff_cold 3.56 -> 3.81 mV. Fix: none in this attempt.

### One clocked tail for both pairs (attempt 3, commit 36bbc70, not taken)
- **One shared tail left the trimmed offset's distribution where it was, and CI's 30 samples at ss_hot now miss (14.65 mV).** At ss_hot over 300 samples 1 was over 12 mV (worst 14.65 mV); with a dummy keeping every other device's mismatch draw, 2 of 299 (worst 12.70) against 2 of 298 (13.48) with a tail a pair, and the offsets at +-187 mV moved 4.3 mV rms sample by sample. Cause: the tails' term goes, but the two pairs' mean thresholds now differ like a reference CM error at 0.93 mV a mV (187 mV, ss_hot; 0.32 with a tail a pair), about 3.6 mV rms by the kit's Pelgrom figure against 1.2 (an estimate, not a decomposition). The least trim range fell 55.1 -> 54.6 mV (ss_hot, 0.85 V, against 55), and the mid DAC's 12.2 mV CM error (ss, bcs passives, 105 C) now moves its threshold about 2.9 mV. Fix: none in the cell; the figures are in the commit's message.

## Issue 30: the slicer's offset when driven from its real sources

### slicer_cal
- **offset_trimmed was judged with the slicer between ideal sources, so its kickback had no impedance to act on (9.96 / 8.79 / 11.13 mV in CI).** Driven as the lane drives it (input through gain2's 230 ohm onto 150 fF, references through the DAC's 4.2 kohm leg and 480 fF, clock through clkbuf), the same slicer gave 18.16 / 20.51 / 22.46 mV, 7 / 7 / 4 of 30 samples over 12 mV (signoff sim runs of 1ece190). Fix: the bench drives it so; six cycles are dropped after each reference change for the leg to settle.

### Slicer
- **The threshold moved with the reference: 8.4 mV at +-187 mV for a nominal slicer at tt, 23..26 mV for a phase's four slicers on a 350 fF bus (design-time runs of an edited copy of slicer_cal's measure deck, not committed).** Cause: as the tails fire, each pair draws its gate charge from its pins; the input dips through 230 ohm within the decision, the reference barely moves on its 480 fF, so the two pairs' CMs and gains part and the threshold shifts in proportion to the reference. The trim, found at reference 0, cannot hold it. Fix: MOS capacitors of the pair's size on each of the four pins, channel on a node kd that follows clk through 600 ohm, on in reset and off once kd has risen, return the charge the pairs draw.
- **Tried on the way (the same edited deck, nominal slicer, threshold less reference at +-187 mV):** capacitors on the input pins only: -7 / +7 mV, as the reference pair's own kick then stands alone; kd straight on clk: 2.2 / 6.5 mV at tt / ss_hot, the capacitors letting go before the tails fire; kd through two inverters: 4..6 mV, too late; kd through an NMOS pass device: 8..18 mV for four slicers, kd stopping at vdd - VT; kd through 1 kohm: 1.7 mV for one slicer but 9.9 mV for four on 350 fF at ff_cold; 500 ohm: 2.1 / 3.2 mV. 600 ohm: 2.1 / 4.2 mV at most.
- **The capacitors raised the slicer's input load to 20 fF a pin (6.9 in reset and 13.3 evaluating before) and its clock pin to 164 fF (112), so the clock buffers' edge reached 42.1 ps at ss_hot against 40.** Fix: both buffer stages 1.2 x (39.1 ps); each buffer with its slicers 747 / 650 / 866 uW at tt / ss_hot / ff_cold (589 / 508 / 687 before). The lane's bus stand-in in the quiet decks went from 205 to 340 fF a side, and afe_temp's slicer load from 13.3 to 20.8 fF.

## Issue 33: the slicer's trimmed offset over 300 samples

### Slicer
- **Over 300 samples at ss_hot the trimmed offset reached 16.21 mV, 5 samples over 12 mV, while CI's 30 gave 10.35 mV (`make offset-run` table of 38564cb).** Cause: the trim is found at zero reference, and on 8 x 0.13 um pairs (W/L 62) the pairs are not linear at +-187 mV: there each pair device weighed 0.81..1.15 in the offset and the da/db trim 1.25..1.38 x its zero-reference weight, so the trim missed by about 0.3 x the pairs' own offset; the slicer also turned the AFE output's CM against vcmo (sigma 6.2 mV a sample) into 0.46 mV a mV of threshold (ss_hot; sensitivity runs of an edited copy of slicer_cal's measure deck, not committed). Fix: pairs and their kickback-return capacitors 6 x 0.18 um (W/L 33): weights 0.88..1.13, trim 1.15..1.27 x, 0.33 mV a mV; 4 fF of metal fingers on da/db and 1.5 fF on xa/xb hold the noise (1.78 against 1.74 mV at ss_hot).
- **Tried on the way (64 design-time seeds at ss_hot, `slicer_cal --dev`, the same draws; sigma after trim at +187 / -187 mV, 4.99 / 5.34 on the old cell):** a 1.5 kohm resistor between the two tails, which took the tails' own mismatch out of the sensitivity runs: 5.24 / 5.83, its CM conversion rising to 0.58 mV a mV, and 4.00 / 4.16 on the 6 x 0.20 um pairs (3.74 / 3.63 without); 6 x 0.20 um pairs alone: 3.91 / 4.06 but noise 2.18 mV; with 6 fF more on da/db: 3.74 / 3.63, noise +10.7 % at ff_cold and power +9.7 %; larger pairs at the old W/L (10 x 0.16, 11.3 x 0.184 um): noise 2.01 / 2.19 mV (decks only).
- **Not changed: the AFE output's CM against vcmo.** Its sigma (6.2..7.2 mV a sample) comes from the mirrors of gain2 and of its replica in tbias; replica mirrors 4 x the area cut it to 5.8 mV but moved its mean by 3.8 mV (64 design-time seeds, an op run), so it is left for its own change.

### slicer_trim
- **A CI run of 60768fd stopped slicer_trim at ss_hot and ff_cold on the bench's 5-minute limit (1717 s, SIGNOFF FAIL); the run before it, of the same commit, passed (1542 s).** Cause: the bench ran one ngspice at a time, and a corner's 30 runs took 4.7 minutes at ss_hot with nothing beside it on this machine (282 CPU-s; 255 on the 8 x 0.13 um pairs, 144 in the CI run of cd1986f a day earlier). Fix: three runs at a time, 96 s of wall at ss_hot.
