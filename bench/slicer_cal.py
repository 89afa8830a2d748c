"""Slicer offset calibration with the logic in the loop, one mismatch sample.

    python3 bench/slicer_cal.py                          # under `signoff sim|run` (samples)
    python3 bench/slicer_cal.py --dev tt --seed 3        # while designing, kit mismatch on

Two ngspice runs on the same header (so the same mismatch sample; both print
the input pair's threshold shifts and the bench checks they agree):
  1. at 25 C, zero input and zero reference, rx_offset_cal (Icarus, through
     d_cosim and rtl/tb/slicer_cal_loop.sv) searches the transistor slicer's
     trim with one vote a step. d_cosim's Icarus simulation runs once in a
     process, so this run holds one transient only;
  2. at the corner's temperature, with that trim held, the offset is found by
     bisection at references 0, +187 and -187 mV (second review, case 3), and
     with trim 0 at reference 0. Each bisection step runs two clock cycles at
     one input and reads the second decision.
Prints the worst absolute trimmed offset, the signed and absolute untrimmed
offset, the trim found and whether the search ended at full scale, and cpu_s.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.ngspice import CORNERS, SimError, dev_header, run_deck, signoff_inputs  # noqa: E402

RTL = [ROOT / "rtl" / "tb" / "slicer_cal_loop.sv", ROOT / "rtl" / "rx_offset_cal.sv"]
T_TRAIN = 25.0                 # the logic trains at 25 C (the architecture, training temperature)
# gain2's output CM at the corner's process, supply and temperature (afe_temp's
# cm_g2_out at that temperature); a corner not listed stops the bench
CM = {"tt": 0.933, "ss_hot": 0.852, "ff_cold": 1.008}
PERIOD = 3.2e-9                # ph0, 312.5 MHz
T_SEARCH = 112e-9              # done at clk_w edge 16 (102.5 ns), `finished` one edge later (108.9 ns), margin
REFS = (0.0, 0.187, -0.187)    # reference (refp - refn) for the trimmed offset, V
# Bisection brackets (half width V, steps), 0.195 mV resolution each: +-25 mV
# in 8 steps lies on the grid of +-100 mV in 10, so a threshold inside it ends
# in the same cell. A trimmed offset at the edge of +-25 mV is measured again
# with +-100 mV.
BRACKET = (0.100, 10)          # untrimmed: 5 sigma
BRACKET_TRIMMED = (0.025, 8)   # trimmed: twice the worst of 90 samples
T_EDGE = 0.1e-9                # first clock edge in each bisection transient
CYCLES = 2                     # clock cycles a bisection step: the second decision, after one at the same input, is read
T_READ = T_EDGE + (CYCLES - 1) * PERIOD + 1.05e-9   # 1.05 ns after the last edge


def die(msg):
    print(f"slicer_cal.py: error: {msg}", file=sys.stderr)
    sys.exit(1)


def circuit(includes, vdd, cm):
    """The slicer between ideal sources: differential input vd and reference vr about cm."""
    return [
        "* lilpamrx slicer_cal",
        *[f".include {f}" for f in includes],
        # 1e-4 and trtol 1: with ngspice's defaults a threshold moved by 0.8 mV with the time step
        ".options reltol=1e-4 trtol=1",
        f"vdd vdd 0 {vdd}",
        f"vclk clk 0 pulse(0 {vdd} {T_EDGE} 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD})",
        "vd vd 0 0",
        "vr vr 0 0",
        f"ep inp 0 vol='{cm} + v(vd)/2'",
        f"en inn 0 vol='{cm} - v(vd)/2'",
        f"erp refp 0 vol='{cm} + v(vr)/2'",
        f"ern refn 0 vol='{cm} - v(vr)/2'",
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


def deck_search(includes, vdd, cm, vvp):
    """Run 1, at 25 C: rx_offset_cal searches the trim. d_cosim's Icarus
    simulation runs once a process, so this run holds one transient only."""
    half = vdd / 2
    lines = circuit(includes, vdd, cm) + [
        # logic in the loop; the bridges and the co-simulator get explicit 1 ps delays
        "abits [clk outp] [dclk doutp] tobits",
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
        f"tran 25p {T_SEARCH:.4g}",
        "let last = length(time) - 1"]
    for node in ("fin", "fs", "t5", "t4", "t3", "t2", "t1", "t0"):
        ctl += [f"let x_{node} = v({node})[last]", f'echo "{node}_v = $&x_{node}"']
    return "\n".join(lines + ctl + [".endc", ".end"]) + "\n"


def deck_measure(includes, vdd, cm, temp, bits, trimmed=BRACKET_TRIMMED):
    """Run 2, at the corner's temperature: offsets by bisection with the trim
    found (references 0, +187, -187 mV) and with trim 0 (reference 0).
    Cases are (trim, reference, half width, steps)."""
    half = vdd / 2
    lines = circuit(includes, vdd, cm)
    for k in range(6):
        lines.append(f"vt{k} t{k} 0 {vdd if bits[k] else 0}")
    cases = [("trim", r, *trimmed) for r in REFS] + [("zero", 0.0, *BRACKET)]
    # Vectors made before the first analysis live in the const plot, which
    # every later plot sees; assign them by index only: a plain `let x = ...`
    # after an analysis makes a new x in that analysis's plot.
    ctl = [".control", "let lo = vector(2)", "let hi = vector(2)", "let got = vector(4)"] + signature()
    ctl.append(f"option temp={temp}")
    for n, (which, ref, width, steps) in enumerate(cases):
        if which == "zero":
            ctl += [f"alter vt{k} dc = 0" for k in range(6)]
        ctl += [f"alter vr dc = {ref}",
                f"let lo[0] = {ref - width}",
                f"let hi[0] = {ref + width}",
                f"repeat {steps}",
                "  let m = (lo[0] + hi[0])/2",
                "  alter vd dc = $&m",
                f"  tran 25p {T_READ:.4g}",
                "  let n = length(time) - 1",
                f"  if v(outp)[n] > {half}",
                "    let hi[0] = m",
                "  else",
                "    let lo[0] = m",
                "  end",
                "end",
                f"let got[{n}] = 1000*((lo[0] + hi[0])/2 - {ref})",
                f"let th = got[{n}]",
                f'echo "offset_case{n}_mv = $&th"']
    return "\n".join(lines + ctl + [".endc", ".end"]) + "\n", cases


def measure(work, includes, vdd, cm, temp, bits, f1, trimmed):
    """Run 2 (deck_measure) and its checks: the offsets in mV, or None when a
    trimmed one ends at the edge of its bracket."""
    text, cases = deck_measure(includes, vdd, cm, temp, bits, trimmed)
    try:
        f2 = run_deck(text, work, name="measure")
    except SimError as e:
        die(str(e))
    temps = temps_in((work / "measure.log").read_text(errors="replace"))
    n_steps = sum(c[3] for c in cases)
    if len(temps) != n_steps or any(abs(t - temp) > 1e-6 for t in temps):
        die(f"measure run: {len(temps)} analyses at {sorted(set(temps))} C, expected "
            f"{n_steps} at {temp} C")
    for name, _ in SIGNATURE:
        if name not in f2 or f2[name] != f1[name]:
            die(f"the two runs drew different mismatch ({name}: {f1[name]} against {f2.get(name)})")
    missing = [f"offset_case{n}_mv" for n in range(len(cases)) if f"offset_case{n}_mv" not in f2]
    if missing:
        die(f"measure run did not print {', '.join(missing)}")
    offs = [f2[f"offset_case{n}_mv"] for n in range(len(cases))]
    for n, (which, ref, width, steps) in enumerate(cases):
        if abs(offs[n]) > 1000 * width * (1 - 2.0 ** (1 - steps)):
            if which == "trim" and width < BRACKET[0]:
                return None
            die(f"offset ({which} trim, reference {ref * 1000:+g} mV) at the edge of its "
                f"+-{width * 1000:g} mV bracket")
    return offs


def temps_in(log):
    return [float(t) for t in re.findall(r"Doing analysis at TEMP = ([-+\d.eE]+)", log)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dev", choices=list(CORNERS), help="outside sign-off: design-time header at this corner")
    ap.add_argument("--seed", type=int, default=1, help="with --dev: mismatch seed")
    ap.add_argument("--cell", action="append", help="with --dev: cell files (default cells/slicer.sp)")
    ap.add_argument("--work", default=None)
    a = ap.parse_args()
    try:
        if a.dev:
            corner, temp, vdd = a.dev, CORNERS[a.dev]["temp"], CORNERS[a.dev]["vdd"]
            work = Path(a.work or ROOT / "build" / "slicer" / "cal" / f"{a.dev}_{a.seed}").resolve()
            work.mkdir(parents=True, exist_ok=True)
            # the sign-off header's sample lines: every kit library but the diodes' with mismatch
            text = re.sub(r"(corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+)", r"\1_mismatch",
                          dev_header(a.dev, seed=a.seed))
            hdr = work / "header.spice"
            hdr.write_text(text)
            includes = [hdr] + [Path(f).resolve() for f in (a.cell or [ROOT / "cells" / "slicer.sp"])]
        else:
            header, netlist = signoff_inputs()
            corner = os.environ.get("SIGNOFF_CORNER", "")
            temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
            work = Path(a.work or os.environ.get("SIGNOFF_DIR") or ".").resolve()
            work.mkdir(parents=True, exist_ok=True)
            includes = [header, netlist]
    except (SimError, KeyError, ValueError) as e:
        die(str(e))
    if corner not in CM:
        die(f"no AFE output common mode for corner '{corner}': add it to CM from afe_temp's "
            f"cm_g2_out at the corner's temperature")
    cm = CM[corner]

    # the loop's Verilog, compiled into this run's folder
    vvp = work / "slicer_cal_loop.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(f) for f in RTL],
                       capture_output=True, text=True)
    if r.returncode != 0:
        die(f"iverilog failed: {r.stderr.strip()}")

    # run 1: the search at 25 C
    try:
        f1 = run_deck(deck_search(includes, vdd, cm, vvp), work, name="search")
    except SimError as e:
        die(str(e))
    errtext = (work / "search.err").read_text(errors="replace")
    if "Unable to open" in errtext or "VVP" in errtext:
        die(f"Icarus did not run the loop: {errtext.strip().splitlines()[0]}")
    if temps_in((work / "search.log").read_text(errors="replace")) != [T_TRAIN]:
        die("the search did not run as one analysis at 25 C")
    need = ["fin_v", "fs_v"] + [f"t{k}_v" for k in range(6)] + [n for n, _ in SIGNATURE]
    missing = [k for k in need if k not in f1]
    if missing:
        die(f"search run did not print {', '.join(missing)}")
    if f1["fin_v"] < vdd / 2:
        die(f"rx_offset_cal did not end its search within {T_SEARCH * 1e9:g} ns")
    bits = [int(f1[f"t{k}_v"] > vdd / 2) for k in range(6)]
    mag = sum(bits[k] << k for k in range(5))
    code = -mag if bits[5] else mag

    # run 2: the offsets at the corner's temperature, same mismatch sample;
    # again with the wide bracket if a trimmed offset ends at the narrow one's edge
    offs = measure(work, includes, vdd, cm, temp, bits, f1, BRACKET_TRIMMED)
    if offs is None:
        print("note: a trimmed offset reached +-25 mV: measured again within +-100 mV", flush=True)
        offs = measure(work, includes, vdd, cm, temp, bits, f1, BRACKET)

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
