"""Slicer trim step and range over the slicer's input common-mode range.

    python3 bench/slicer_trim.py                 # under `signoff sim|run`
    python3 bench/slicer_trim.py --dev ss_hot    # while designing (design-time header)

One ngspice run at the corner: a slicer for each input CM and trim code
(0, +1, -1, +31, -31), zero reference at the same CM (the DACs' CM follows the
AFE's), thresholds by bisection. Prints the least and largest one-code step
(from code 0 to +1 and to -1), the least and largest mean step over +-31
(the bank compresses towards full scale: 8..12 % below the first step), and
the least one-sided range. Steps at other codes are not measured here.
"""
import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.ngspice import CORNERS, SimError, dev_header, run_deck, signoff_inputs  # noqa: E402

CMS = (0.85, 1.00, 1.15)         # gain2's output CM over corners and -40..105 C, with margin; the step is monotonic in CM
CODES = (0, 1, -1, 31, -31)
STEPS = 8                        # bisection steps: brackets end at 0.06 (codes 0, +-1) and 0.5 mV (+-31)
T_EDGE = 0.1e-9                  # clock's rising edge in each bisection transient
T_READ = 1.15e-9                 # output read 1.05 ns after the edge: slow near-threshold decisions resolve


def bracket(code):
    """Search bracket (V) of the threshold for a code; t > 0 lowers the threshold."""
    if code == 0 or abs(code) == 1:
        return (-0.008, 0.008)        # no mismatch here: offset ~0.1 mV, one step < 4 mV
    return (-0.160, -0.030) if code > 0 else (0.030, 0.160)


def trim_pins(code, vdd):
    sign = 1 if code < 0 else 0
    mag = abs(code)
    bits = [sign] + [(mag >> b) & 1 for b in range(4, -1, -1)]
    return " ".join("vdd" if b else "0" for b in bits)


def deck(includes, vdd):
    lines = ["* lilpamrx slicer_trim"]
    lines += [f".include {f}" for f in includes]
    # reltol 1e-4 and trtol 1: with ngspice's defaults a threshold moved by
    # 0.8 mV with the time step; so set, 25 ps steps agree with 5 ps within 0.05 mV
    lines += [".options reltol=1e-4 trtol=1",
              f"vdd vdd 0 {vdd}",
              f"vclk clk 0 pulse(0 {vdd} {T_EDGE} 30p 30p 1.57n 3.2n)"]
    slicers = []
    for c, cm in enumerate(CMS):
        lines.append(f"vref{c} ref{c} 0 {cm}")
        for code in CODES:
            i = len(slicers)
            slicers.append((cm, code))
            lines += [f"vd{i} vd{i} 0 0",
                      f"ep{i} inp{i} 0 vol='{cm} + v(vd{i})/2'",
                      f"en{i} inn{i} 0 vol='{cm} - v(vd{i})/2'",
                      f"xs{i} inp{i} inn{i} ref{c} ref{c} clk op{i} on{i} {trim_pins(code, vdd)} vdd 0 slicer",
                      f"cl{i} op{i} 0 4f"]   # output wire to the retimer, as in lane/slicers.sp
    n = len(slicers)
    idx = " ".join(str(i) for i in range(n))
    ctl = [".control", f"let lo = vector({n})*0", f"let hi = vector({n})*0"]
    for i, (cm, code) in enumerate(slicers):
        lo, hi = bracket(code)
        ctl += [f"let lo[{i}] = {lo}", f"let hi[{i}] = {hi}"]
    ctl += [f"repeat {STEPS}",
            f"  foreach i {idx}",
            "    let m = (lo[$i] + hi[$i])/2",
            "    alter vd$i dc = $&m",
            "  end",
            f"  tran 25p {T_READ:.4g}",
            "  let vmid = 0.5*v(vdd)[0]",
            "  let last = length(time) - 1",
            f"  foreach i {idx}",
            "    let m = (lo[$i] + hi[$i])/2",
            "    let o = v(op$i)[last]",
            "    if o > vmid",
            "      let hi[$i] = m",
            "    else",
            "      let lo[$i] = m",
            "    end",
            "  end",
            "end",
            f"foreach i {idx}",
            "  let t = 1000*(lo[$i] + hi[$i])/2",
            "  echo \"th$i = $&t\"",
            "end",
            ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", slicers


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dev", choices=list(CORNERS), help="outside sign-off: design-time header at this corner")
    ap.add_argument("--cell", action="append", help="with --dev: cell files (default cells/slicer.sp)")
    ap.add_argument("--work", default=None)
    a = ap.parse_args()
    try:
        if a.dev:
            work = Path(a.work or ROOT / "build" / "slicer" / "trim" / a.dev).resolve()
            work.mkdir(parents=True, exist_ok=True)
            hdr = work / "header.spice"
            hdr.write_text(dev_header(a.dev))
            includes = [hdr] + [Path(f).resolve() for f in (a.cell or [ROOT / "cells" / "slicer.sp"])]
            vdd = CORNERS[a.dev]["vdd"]
        else:
            header, netlist = signoff_inputs()
            work = Path(a.work or os.environ.get("SIGNOFF_DIR") or ".").resolve()
            includes = [header, netlist]
            vdd = float(os.environ["SIGNOFF_VDD"])
        text, slicers = deck(includes, vdd)
        figs = run_deck(text, work, name="slicer_trim")
    except (SimError, KeyError, ValueError) as e:
        sys.exit(f"slicer_trim.py: error: {e}")

    th = {}
    for i, (cm, code) in enumerate(slicers):
        key = f"th{i}"
        if key not in figs:
            sys.exit(f"slicer_trim.py: error: threshold {i} (CM {cm} V, code {code:+d}) not printed")
        lo, hi = (1000 * v for v in bracket(code))
        res = (hi - lo) / 2 ** STEPS
        if not lo + 2 * res < figs[key] < hi - 2 * res:
            sys.exit(f"slicer_trim.py: error: threshold at CM {cm} V, code {code:+d} at the edge of "
                     f"its bracket {lo:g}..{hi:g} mV ({figs[key]:.3f} mV)")
        th[(cm, code)] = figs[key]

    steps, means, ranges = [], [], []
    for cm in CMS:
        t0 = th[(cm, 0)]
        s_pos, s_neg = t0 - th[(cm, 1)], th[(cm, -1)] - t0
        r_pos, r_neg = t0 - th[(cm, 31)], th[(cm, -31)] - t0
        steps += [s_pos, s_neg]
        means += [r_pos / 31, r_neg / 31]
        ranges += [r_pos, r_neg]
        tag = f"{round(cm * 100):03d}"
        print(f"offset_cm{tag}_mv = {t0:.4f}")
        print(f"step_pos_cm{tag}_mv = {s_pos:.4f}")
        print(f"step_neg_cm{tag}_mv = {s_neg:.4f}")
        print(f"range_pos_cm{tag}_mv = {r_pos:.3f}")
        print(f"range_neg_cm{tag}_mv = {r_neg:.3f}")
    print(f"trim_step_min_mv = {min(steps):.4f}")
    print(f"trim_step_max_mv = {max(steps):.4f}")
    print(f"trim_step_mean_min_mv = {min(means):.4f}")
    print(f"trim_step_mean_max_mv = {max(means):.4f}")
    print(f"trim_range_min_mv = {min(ranges):.3f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")


if __name__ == "__main__":
    main()
