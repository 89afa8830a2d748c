"""Slicer offset calibration with the logic in the loop, one mismatch sample."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.decks_lane import SRC_CM  # noqa: E402
from bench.ngspice import (CORNERS, NumericalStop, SimError, dev_header, run_deck, signoff_inputs,  # noqa: E402
                           temps_in)

RTL = [ROOT / "rtl" / "tb" / "slicer_cal_loop.sv", ROOT / "rtl" / "rx_offset_cal.sv"]
T_TRAIN = 25.0                 # the logic trains at 25 C (the architecture, training temperature)
AFE = ROOT / "lane" / "afe.sp"
# Cells while designing (schematics; signoff/lilpamrx.toml lists the same for
# the bench): the AFE's, dacbias on iref as in lane/lane.sp (the DACs hang
# only gates on iref and vcmo), and the slicer
DEV_CELLS = ("term", "ctle", "gain", "tbias", "dacbias", "slicer", "clkbuf")
# the clock pins of phase 0's other three slicers (slicers_clkdummy)
SLICERS = ROOT / "lane" / "slicers.sp"
PERIOD = 3.2e-9                # ph0, 312.5 MHz
T_SEARCH = 91e-9               # done and `finished` at clk_w edge 14 (89.7 ns), margin
# ph0 cycles (from 0) whose decisions rx_offset_cal reads in the loop of
# rtl/tb/slicer_cal_loop.sv: start at clk_w edge 2, one dropped and one read
# a step (SETTLE 1, one vote), the read one the ph0 cycle before a clk_w edge
SEARCH_READS = (7, 11, 15, 19, 23, 27)
T_FIRST_TRIM = 25.7e-9         # trim bit 4 rises at the sign step, ph0 edge 8, in every sample
T_FINISHED = 89.7e-9           # `finished` rises at ph0 edge 28
# Largest time step, given: `tran 25p` alone caps it at 25 ps, a third more
# time points, mostly in the reset halves and the search's resting cycles. The
# tolerances set the thresholds, not this cap: one moved 0.015 mV between
# 12.5 and 400 ps.
T_MAX = 400e-12
REFS = (0.0, 0.187, -0.187)    # reference (refp - refn) for the trimmed offset, V
# Bisection brackets (centre and half width about the reference V, steps),
# narrowest first, all on the grid of +-100 mV in 9 steps: a threshold inside
# a narrower one ends in the same cell. An offset in the outermost cell of its
# bracket is measured again with the next. Cells of 0.39 mV, read at their
# centre (+-0.2 mV), a sixth of a trim step: thresholds of one sample moved
# 0.1..0.27 mV between decks that differ only in cycles or tolerances, so a
# finer cell adds steps but no accuracy.
CELL = 0.200 / 2**9
BRACKET = (0.0, 0.100, 9)      # 5 sigma of the untrimmed offset
TRIMMED = {
    0.0: ((0.0, 0.00625, 5), (0.0, 0.025, 7), BRACKET),     # -4.9..3.7 mV in 90 samples
    0.187: ((0.0, 0.0125, 6), (0.0, 0.025, 7), BRACKET),    # worst of 90 samples 12.3 mV: two run twice
    -0.187: ((0.0, 0.0125, 6), (0.0, 0.025, 7), BRACKET),
}
# The untrimmed offset lies near code x 2.6 mV: the trimmed one at reference 0
# (within 3.5 mV in 12 samples) plus the code times a trim step of 1.5..3.7 mV
# (slicer_trim, locked and crossed corners)
STEP_MID, STEP_SPREAD, TRIMMED_SPREAD = 2.6e-3, 1.1e-3, 4e-3
T_EDGE = 0.1e-9                # first clock edge
# The measure run reads a decision where the loop's dec_q and the retimer
# take it, at the clock's falling edge, and sets the next input there: the
# stop falls on the clock's breakpoint (5 % fewer iterations than at 1.05 ns)
READ_AFTER = 1.6e-9
# Each stop is `time ge` 1 ps before its read, deleted once hit: with `time
# =` a read was missed when a time point fell 1.8 fs before its breakpoint
# and the next after the clock's edge (ss_hot sample 292 of the 4 x tails);
# a `ge` stop that has passed stays true at every later point until deleted
STOP_EARLY = 1e-12
# Cycles dropped after a reference change: the DAC's leg (4.2 kohm) on
# the pin's 480 fF and the leg's own capacitance, about 2.1 ns; 374 mV
# (+187 to -187) settles within 0.05 mV in 9 time constants; 12 cycles
# gave the same thresholds (ss_hot sample 2)
REF_SETTLE_CYCLES = 6
# Cycles dropped after the measure run's trim change, which comes at a
# falling edge: the first read 11.2 ns after the change. A read 3.2 ns
# after a change moved a threshold by 2.6 mV (line rising) and 6.4 ns after
# it by 0.13 mV (line falling); the search reads 9.6 ns after one.
SETTLE_CYCLES = 3
# reltol 5e-4 and trtol 1: with ngspice's defaults a threshold moved by 0.8
# mV with the time step. Against reltol 1e-5 and TMAX 50 ps, 16 thresholds
# (tt samples 1 and 3, ss_hot 1 and 5, fine bisection) moved 0.19 mV at
# most, as with 1e-4 and 3e-4, for 40 % fewer iterations than 1e-4.
# vntol 10 uV, not 1 uV: about 1 sample in 150 stopped on "Timestep too
# small" as a metastable decision resolved, the tail node at 6 mV and the
# pairs' drains at 10 mV (DR-63); gear stopped as well. With 10 uV those
# samples ran through, and 32 thresholds of 8 other samples did not move
OPTIONS = ".options reltol=5e-4 trtol=1 vntol=1e-5"
# Run again on a numerical stop, with each of these in turn: 3 of 900
# samples still stopped at 10 uV (tt 194, ss_hot 53 and 155); both ran
# through all three, gear not, their thresholds within two cells (0.8 mV)
RETRIES = (".options reltol=1e-4 trtol=1 vntol=1e-5", ".options reltol=5e-4 trtol=1 vntol=1e-4")


def die(msg):
    print(f"slicer_cal.py: error: {msg}", file=sys.stderr)
    sys.exit(1)


def clock(vdd, cycles=None):
    """The slicer's clock: every cycle, or only the ph0 cycles listed (PWL)."""
    if cycles is None:
        return f"pulse(0 {vdd} {T_EDGE} 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD})"
    points = [(0.0, 0.0)]
    for p in cycles:
        t = T_EDGE + p * PERIOD
        points += [(t, 0.0), (t + 50e-12, vdd), (t + PERIOD / 2, vdd), (t + PERIOD / 2 + 50e-12, 0.0)]
    return "pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")"


def circuit(includes, vdd, cm, vcmo, clk=None, options=None, ref=0.0):
    """The slicer driven as in the lane: differential input vd about cm
    through gain2's loads onto the bus, reference vr (from `ref` at the
    operating point) about vcmo through a threshold DAC's output leg, the
    clock through phase 0's buffer with its other three slicers' pins."""
    legs = []
    for side, sign in (("p", "+"), ("n", "-")):
        nodes = [f"ref{side}_dac", f"ref{side}_1", f"ref{side}_2", f"ref{side}_3", f"ref{side}"]
        legs += [f"er{side} {nodes[0]} 0 vol='{vcmo} {sign} v(vr)/2'"]
        # leg: four 1.05 kohm segments from the DAC's common node (dac_outer)
        legs += [f"xrl{side}{k} {a} {b} 0 rppd w=4u l=15.96u b=0"
                 for k, (a, b) in enumerate(zip(nodes, nodes[1:]), 1)]
        # the DAC's kickback capacitor and the bank's reference wire
        legs += [f"xck{side} ref{side} vdd cap_cmim w=16.3u l=16.3u", f"cwr{side} ref{side} 0 80f"]
    return [
        "* lilpamrx slicer_cal",
        *[f".include {f}" for f in includes],
        options or OPTIONS,
        # Set the SR latch at the operating point: else it rests metastable,
        # reached by gmin stepping in 165 iterations against 24
        f".nodeset v(outp)={vdd} v(outn)=0",
        f"vdd vdd 0 {vdd}",
        # clock: the bench's phase through 100 ohm into clkbuf, loaded as
        # phase 0 in the lane (lane/slicers.sp)
        f"vclk clk_bench 0 {clk or clock(vdd)}",
        "rclk clk_bench clk_in 100",
        "xcb clk_in clk vdd 0 clkbuf",
        "cwck clk 0 20f",
        *[f"xcd{k} clk vdd 0 slicers_clkdummy" for k in (1, 2, 3)],
        "vd vd 0 0",
        f"vr vr 0 {ref}",
        # input: gain2's loads (five 2 x 8.6 um rppd, 230 ohm at tt) onto
        # 150 fF a side of bus; in the lane four slicers of a phase kick
        # together onto the whole bus
        f"ep inp_gain 0 vol='{cm} + v(vd)/2'",
        f"en inn_gain 0 vol='{cm} - v(vd)/2'",
        "xrip inp_gain inp 0 rppd w=2u l=8.6u b=0 m=5",
        "xrin inn_gain inn 0 rppd w=2u l=8.6u b=0 m=5",
        "cbp inp 0 150f",
        "cbn inn 0 150f",
        *legs,
        "xs inp inn refp refn clk outp outn t5 t4 t3 t2 t1 t0 vdd 0 slicer",
        "cl outp 0 4f",                     # output wire to the retimer, as in lane/slicers.sp
    ]


# The input pair's threshold shifts, printed by both runs: equal when both
# drew the same mismatch sample from the header's seed.
SIGNATURE = [("sig_m1", "@n.xs.xm1.nsg13_lv_nmos[delvto]"), ("sig_m2", "@n.xs.xm2.nsg13_lv_nmos[delvto]"),
             ("sig_m5", "@n.xs.xm5.nsg13_lv_nmos[delvto]"), ("sig_m7", "@n.xs.xm7.nsg13_lv_pmos[delvto]")]


def signature():
    out = []
    for name, expr in SIGNATURE:
        out += [f"let {name} = 1e6*{expr}", f'echo "{name} = $&{name}"']
    return out


def deck_cm(includes, vdd, temps):
    """Run 0: the AFE's output CM, the slicers' input CM in the lane, and
    vcmo, the DACs' output CM, at each temperature, with the sample's own
    mismatch in the AFE; the pads at the far end's nominal CM, as afe_temp's
    rest point."""
    lines = ["* lilpamrx slicer_cal, AFE common mode", *[f".include {f}" for f in [*includes, AFE]],
             f"vdd vdd 0 {vdd}",
             f"ven en 0 {vdd}",
             f"vpadp padp 0 {SRC_CM}",
             f"vpadn padn 0 {SRC_CM}",
             "xafe padp padn outp outn iref vcmo en vdd 0 afe",
             "xbias iref 0 dacbias"]
    ctl = [".control"]
    for k, t in enumerate(temps):
        ctl += [f"option temp={t}", "op", f"let cm{k} = (v(outp) + v(outn))/2", f'echo "cm{k}_v = $&cm{k}"',
                f"let vcmo{k} = v(vcmo)", f'echo "vcmo{k}_v = $&vcmo{k}"']
    return "\n".join(lines + ctl + [".endc", ".end"]) + "\n"


def afe_cm(work, includes, vdd, temps):
    """Run 0 (deck_cm) and its checks: the CM and vcmo at each temperature, V."""
    try:
        f = run_deck(deck_cm(includes, vdd, temps), work, name="cm")
    except SimError as e:
        die(str(e))
    got = temps_in((work / "cm.log").read_text(errors="replace"))
    if len(got) != len(temps) or any(abs(a - b) > 1e-6 for a, b in zip(got, temps)):
        die(f"CM run: analyses at {got} C, expected {list(temps)} C")
    missing = [f"{n}{k}_v" for k in range(len(temps)) for n in ("cm", "vcmo") if f"{n}{k}_v" not in f]
    if missing:
        die(f"CM run did not print {', '.join(missing)}")
    return [(f[f"cm{k}_v"], f[f"vcmo{k}_v"]) for k in range(len(temps))]


def deck_search(includes, vdd, cm, vcmo, vvp, options=None):
    """Run 1, at 25 C: rx_offset_cal searches the trim with one vote a step.
    d_cosim's Icarus simulation runs once a process, so this run holds one
    transient only. The slicer is clocked only in the two cycles that end in
    each decision the logic reads: the first leaves the tails as a clocked
    cycle does (a decision from rest moved thresholds up to 0.5 mV)."""
    half = vdd / 2
    # each decision read after one at the same trim; the slicer rests in
    # reset through the trim changes and the cycles the logic skips
    clocked = sorted({c for r in SEARCH_READS for c in (r - 1, r)})
    lines = circuit(includes, vdd, cm, vcmo, clock(vdd, clocked), options) + [
        # the logic's clock runs on through the slicer's rests
        f"vph0 ph0 0 {clock(vdd)}",
        # logic in the loop; the bridges and the co-simulator get explicit 1 ps delays
        "abits [ph0 outp] [dclk doutp] tobits",
        f".model tobits adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
        "aloop [dclk doutp] [d5 d4 d3 d2 d1 d0 dfin dfs] loop",
        # ngspice lowercases the deck, file names too: name the compiled loop
        # relative to the run folder, where ngspice runs
        f'.model loop d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1p',
        "avolts [d5 d4 d3 d2 d1 d0 dfin dfs] [t5 t4 t3 t2 t1 t0 fin fs] tovolts",
        f".model tovolts dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
    ]
    ctl = [".control"] + signature() + [
        f"option temp={T_TRAIN}",
        f"tran 25p {T_SEARCH:.4g} 0 {T_MAX:.4g}",
        # the logic's schedule, on which the slicer's clock is built
        f"meas tran t_first_trim when v(t4)={half} rise=1",
        f"meas tran t_finished when v(fin)={half} rise=1",
        "let last = length(time) - 1"]
    for node in ("fin", "fs", "t5", "t4", "t3", "t2", "t1", "t0"):
        ctl += [f"let x_{node} = v({node})[last]", f'echo "{node}_v = $&x_{node}"']
    return "\n".join(lines + ctl + [".endc", ".end"]) + "\n"


def untrimmed_brackets(code):
    """The untrimmed offset's brackets: about its estimate from the trim code
    when that holds it, then the full one."""
    centre = round(code * STEP_MID / CELL) * CELL
    spread = TRIMMED_SPREAD + abs(code) * STEP_SPREAD
    return tuple((centre, width, steps) for width, steps in ((0.0125, 6), (0.025, 7))
                 if spread < width - CELL)[:1] + (BRACKET,)


def read_time(cycle):
    """When a measure run reads a cycle's decision (the clock runs every
    cycle)."""
    return T_EDGE + cycle * PERIOD + READ_AFTER


def order(cases):
    """The order in which a measure run takes its cases: untrimmed first, so
    that the trim changes once, to the lines' faster direction (falling)."""
    return sorted(range(len(cases)), key=lambda n: cases[n][0] != "zero")


def settling(cases):
    """For each case in the run's order: its index, whether the trim changes
    before it, whether the reference does, and the cycles dropped there."""
    first = cases[order(cases)[0]]
    trimmed, ref = first[0] != "zero", first[1]
    out = []
    for n in order(cases):
        which, r = cases[n][:2]
        trim_change, ref_change = (which != "zero") != trimmed, r != ref
        trimmed, ref = which != "zero", r
        drop = max(SETTLE_CYCLES if trim_change else 0, REF_SETTLE_CYCLES if ref_change else 0)
        out.append((n, trim_change, ref_change, drop))
    return out


def schedule(cases):
    """The cycles of a measure run whose decisions the bisections read (in
    the run's order), and the number of cycles: the first is dropped, and
    SETTLE_CYCLES after the trim change, REF_SETTLE_CYCLES after a
    reference change (the more where both change)."""
    read, cycle = [], 1
    for n, _, _, drop in settling(cases):
        cycle += drop
        steps = cases[n][-1]
        read += range(cycle, cycle + steps)
        cycle += steps
    return read, cycle


# the stop just hit deleted (stops are numbered from 1 in the deck's order), then on to the next
RESUME = ["delete $&hit", "let hit = hit + 1", "resume"]


def deck_measure(includes, vdd, cm, vcmo, temp, bits, cases, options=None):
    """Run 2, at the corner's temperature: offsets by bisection with the trim
    found (references 0, +187, -187 mV) and with trim 0 (reference 0).
    Cases are (trim or zero, reference, bracket centre, half width, steps).
    One transient with the clock running every cycle, stopped after each
    decision to read it and set the next input: each cycle is a bisection
    step, and each starts from a clocked cycle's reset as in the lane."""
    half = vdd / 2
    first = cases[order(cases)[0]]
    trimmed = first[0] != "zero"
    # the run starts at the first case's reference, settled at the operating point
    lines = circuit(includes, vdd, cm, vcmo, options=options, ref=first[1])
    for k in range(6):
        lines.append(f"vt{k} t{k} 0 {vdd if bits[k] and trimmed else 0}")
    # Vectors made before the first analysis live in the const plot, which
    # every later plot sees; assign them by index only: a plain `let x = ...`
    # after an analysis makes a new x in that analysis's plot.
    ctl = [".control", "let lo = vector(2)", "let hi = vector(2)", f"let got = vector({max(2, len(cases))})",
           "let at = vector(2)*0", "let hit = 1"]
    ctl += signature() + [f"option temp={temp}"]
    body = []
    for n, trim_change, ref_change, drop in settling(cases):
        which, ref, centre, width, steps = cases[n]
        if trim_change:
            trimmed = which != "zero"
            body += [f"alter vt{k} dc = {vdd if bits[k] and trimmed else 0}" for k in range(6)]
        if ref_change:
            body += [f"alter vr dc = {ref}"]
        body += RESUME * drop + [
            f"let lo[0] = {ref + centre - width!r}",
            f"let hi[0] = {ref + centre + width!r}",
            f"repeat {steps}",
            "  let m = (lo[0] + hi[0])/2",
            "  alter vd dc = $&m",
            *[f"  {ln}" for ln in RESUME],
            "  let n = length(time) - 1",
            "  let at[0] = at[0] + 1e9*time[n]",
            f"  if v(outp)[n] > {half}",
            "    let hi[0] = m",
            "  else",
            "    let lo[0] = m",
            "  end",
            "end",
            f"let got[{n}] = 1000*((lo[0] + hi[0])/2 - {ref})",
            f"let th = got[{n}]",
            f'echo "offset_case{n}_mv = $&th"']
    # stopped at every read but the last, where the transient ends; the
    # first cycle starts from the operating point's rest: dropped
    _, cycles = schedule(cases)
    ctl += [f"stop when time ge {read_time(k) - STOP_EARLY:.9g}" for k in range(cycles - 1)]
    ctl += [f"tran 25p {read_time(cycles - 1):.6g} 0 {T_MAX:.4g}"] + body
    # the sum of the decisions' read times, ns: a stop missed reads a wrong cycle
    ctl += ["let sum = at[0]", 'echo "read_times_ns = $&sum"']
    return "\n".join(lines + ctl + [".endc", ".end"]) + "\n"


def run_through(make, work, name):
    """run_deck on make(options) with OPTIONS, and after a numerical stop
    again with each of RETRIES in turn: the figures and the run's name."""
    for k, options in enumerate((OPTIONS, *RETRIES)):
        run = name if k == 0 else f"{name}_retry{k}"
        try:
            return run_deck(make(options), work, name=run), run
        except NumericalStop:
            if k == len(RETRIES):
                raise
            # name no ngspice stop line here: signoff voids a run whose output quotes one
            print(f"note: ngspice ended run {run} early on its numerics: run again as "
                  f"{name}_retry{k + 1} with {RETRIES[k]}", flush=True)


def measure(work, name, includes, vdd, cm, vcmo, temp, bits, f1, cases):
    """Run 2 (deck_measure) and its checks: the offsets in mV."""
    try:
        f2, name = run_through(lambda o: deck_measure(includes, vdd, cm, vcmo, temp, bits, cases, o), work, name)
    except SimError as e:
        die(str(e))
    # ngspice reports the analysis again at each resume
    read, cycles = schedule(cases)
    temps = temps_in((work / f"{name}.log").read_text(errors="replace"))
    if len(temps) != cycles or any(abs(t - temp) > 1e-6 for t in temps):
        die(f"measure run: {len(temps)} analyses at {sorted(set(temps))} C, expected "
            f"{cycles} at {temp} C")
    for sig, _ in SIGNATURE:
        if sig not in f2 or f2[sig] != f1[sig]:
            die(f"the two runs drew different mismatch ({sig}: {f1[sig]} against {f2.get(sig)})")
    missing = [f"offset_case{n}_mv" for n in range(len(cases)) if f"offset_case{n}_mv" not in f2]
    missing += [] if "read_times_ns" in f2 else ["read_times_ns"]
    if missing:
        die(f"measure run did not print {', '.join(missing)}")
    want = sum(1e9 * read_time(k) for k in read)
    if abs(f2["read_times_ns"] - want) > 2e-3 * len(read):
        die(f"measure run read its decisions at other times (sum {f2['read_times_ns']:.4f} ns "
            f"against {want:.4f} ns): a stop was missed")
    return [f2[f"offset_case{n}_mv"] for n in range(len(cases))]


def offsets(work, includes, vdd, cm, vcmo, temp, bits, f1, code):
    """The four offsets in mV, each within the narrowest of its brackets that
    holds it: trimmed at each reference, then untrimmed."""
    plans = [("trim", r, TRIMMED[r]) for r in REFS] + [("zero", 0.0, untrimmed_brackets(code))]
    level = [0] * len(plans)
    offs = [None] * len(plans)
    for run in range(1, 1 + max(len(b) for _, _, b in plans)):
        todo = [n for n in range(len(plans)) if offs[n] is None]
        if not todo:
            break
        cases = [(plans[n][0], plans[n][1], *plans[n][2][level[n]]) for n in todo]
        name = "measure" if run == 1 else f"measure{run}"
        got = measure(work, name, includes, vdd, cm, vcmo, temp, bits, f1, cases)
        for n, off, (which, ref, centre, width, steps) in zip(todo, got, cases):
            if abs(off - 1000 * centre) < 1000 * (width - CELL):
                offs[n] = off
            elif level[n] + 1 < len(plans[n][2]):
                level[n] += 1
                print(f"note: the {'trimmed' if which == 'trim' else 'untrimmed'} offset at reference "
                      f"{ref * 1000:+g} mV ended in the outermost cell of +-{width * 1000:g} mV about "
                      f"{centre * 1000:+.3f} mV: measured again within the next bracket", flush=True)
            else:
                die(f"offset ({which} trim, reference {ref * 1000:+g} mV) at the edge of its "
                    f"+-{width * 1000:g} mV bracket")
    return offs



def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dev", choices=list(CORNERS), help="outside sign-off: design-time header at this corner")
    ap.add_argument("--seed", type=int, default=1, help="with --dev: mismatch seed")
    ap.add_argument("--cell", action="append", help="with --dev: cell files (default cells/NAME.sp of DEV_CELLS)")
    ap.add_argument("--work", default=None)
    a = ap.parse_args()
    try:
        if a.dev:
            temp, vdd = CORNERS[a.dev]["temp"], CORNERS[a.dev]["vdd"]
            work = Path(a.work or ROOT / "build" / "slicer" / "cal" / f"{a.dev}_{a.seed}").resolve()
            work.mkdir(parents=True, exist_ok=True)
            # the sign-off header's sample lines: every kit library but the diodes' with mismatch
            text = re.sub(r"(corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+)", r"\1_mismatch",
                          dev_header(a.dev, seed=a.seed))
            hdr = work / "header.spice"
            hdr.write_text(text)
            cells = a.cell or [ROOT / "cells" / f"{c}.sp" for c in DEV_CELLS]
            includes = [hdr] + [Path(f).resolve() for f in cells] + [SLICERS]
        else:
            header, netlist = signoff_inputs()
            temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
            work = Path(a.work or os.environ.get("SIGNOFF_DIR") or ".").resolve()
            work.mkdir(parents=True, exist_ok=True)
            includes = [header, netlist, SLICERS]
    except (SimError, KeyError, ValueError) as e:
        die(str(e))
    # the slicer's input CM: at 25 C at the corner's process and supply, where
    # the logic trains, and at the corner's temperature
    cms = afe_cm(work, includes, vdd, [T_TRAIN] if temp == T_TRAIN else [T_TRAIN, temp])
    (search_cm, search_vcmo), (measure_cm, measure_vcmo) = cms[0], cms[-1]

    # the loop's Verilog, compiled into this run's folder
    vvp = work / "slicer_cal_loop.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(f) for f in RTL],
                       capture_output=True, text=True)
    if r.returncode != 0:
        die(f"iverilog failed: {r.stderr.strip()}")

    # run 1: the search at 25 C
    try:
        f1, search = run_through(lambda o: deck_search(includes, vdd, search_cm, search_vcmo, vvp, o), work, "search")
    except SimError as e:
        die(str(e))
    errtext = (work / f"{search}.err").read_text(errors="replace")
    if "Unable to open" in errtext or "VVP" in errtext:
        die(f"Icarus did not run the loop: {errtext.strip().splitlines()[0]}")
    if temps_in((work / f"{search}.log").read_text(errors="replace")) != [T_TRAIN]:
        die("the search did not run as one analysis at 25 C")
    need = (["fin_v", "fs_v", "t_first_trim", "t_finished"] + [f"t{k}_v" for k in range(6)]
            + [n for n, _ in SIGNATURE])
    missing = [k for k in need if k not in f1]
    if missing:
        die(f"search run did not print {', '.join(missing)}")
    if f1["fin_v"] < vdd / 2:
        die(f"rx_offset_cal did not end its search within {T_SEARCH * 1e9:g} ns")
    for name, want in (("t_first_trim", T_FIRST_TRIM), ("t_finished", T_FINISHED)):
        if abs(f1[name] - want) > 0.5e-9:
            die(f"the logic's schedule moved ({name} {f1[name] * 1e9:.2f} ns against "
                f"{want * 1e9:g} ns): SEARCH_READS no longer clocks the slicer in the cycles it reads")
    bits = [int(f1[f"t{k}_v"] > vdd / 2) for k in range(6)]
    mag = sum(bits[k] << k for k in range(5))
    code = -mag if bits[5] else mag

    # run 2: the offsets at the corner's temperature, same mismatch sample
    offs = offsets(work, includes, vdd, measure_cm, measure_vcmo, temp, bits, f1, code)

    print(f"search_cm_v = {search_cm:.4f}")
    print(f"measure_cm_v = {measure_cm:.4f}")
    print(f"search_vcmo_v = {search_vcmo:.4f}")
    print(f"measure_vcmo_v = {measure_vcmo:.4f}")
    print(f"trim_code = {code}")
    print(f"full_scale = {int(f1['fs_v'] > vdd / 2)}")
    for n, ref in enumerate(REFS):
        tag = {0.0: "ref0", 0.187: "refpos", -0.187: "refneg"}[ref]
        print(f"offset_trimmed_{tag}_mv = {offs[n]:.3f}")
    print(f"offset_trimmed_mv = {max(abs(o) for o in offs[:len(REFS)]):.3f}")
    print(f"offset_signed_mv = {offs[len(REFS)]:.3f}")
    print(f"offset_untrimmed_mv = {abs(offs[len(REFS)]):.3f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")


if __name__ == "__main__":
    main()
