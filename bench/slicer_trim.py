"""Slicer trim step and range over the slicer's input common-mode range, at
every reference the slicers use and at two temperatures.

    python3 bench/slicer_trim.py                 # under `signoff sim|run`
    python3 bench/slicer_trim.py --dev ss_hot    # while designing (design-time header)

A slicer for each input CM, reference (0, +-187 mV for the outer slicers,
+-300 mV for the roaming one; the references' CM follows the input's, as the
DACs' follows the AFE's) and trim code (0, +1, -1, +31, -31), at 25 C and at
the corner's temperature; thresholds by bisection. Two ngspice runs a group
(a temperature, or at tt a share of the CMs), two groups at once: code 0
first, then the other codes about it. Prints the least and largest one-code
step (from code 0 to +1 and to -1), the largest distance of a step from its
zero-reference value at the same CM, temperature and sign (%), the least and
largest mean step over +-31 and the least one-sided range, each over all of
these, then cpu_s. Steps at other codes are not measured here.
"""
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.ngspice import CORNERS, SimError, dev_header, run_deck, signoff_inputs  # noqa: E402

CMS = (0.85, 1.00, 1.15)         # gain2's output CM over corners and -40..105 C, with margin
REFS = (0.0, 0.187, -0.187, 0.300, -0.300)   # refp - refn, V
CODES = (1, -1, 31, -31)         # about code 0
T_TRAIN = 25.0                   # the calibration's temperature
RUNS = 2                         # ngspice runs at once
# Brackets (V): code 0 about the reference, its gain within 5 %; the others
# about code 0's threshold minus code x 1.9 mV, steps 0.5..3.3 mV (a trim
# short of headroom is measured, not stopped at the edge); with these steps
# all end within 0.016 mV (codes 0, +-1) and 0.34 mV (+-31)
STEP_GUESS = 1.9e-3
ZERO = (0.0010, 0.05, 11)        # half width: fixed, per volt of reference; steps
ONE = (0.0014, 8)
FULL = (0.0434, 8)
T_EDGE = 0.1e-9                  # clock's rising edge in each bisection transient
T_READ = 1.15e-9                 # output read 1.05 ns after the edge: slow near-threshold decisions resolve
# flat iref as tbias makes it (V_R 0.478 V on R_R, rppd), 40 uA into a copy of
# dacbias's diode: the DACs' bias line, 1 uA a w 1 l 16 unit
BIAS = ["vir nir 0 0.478",
        "xrir nir nim 0 rppd w=1u l=183.8u b=0",
        "vim nim 0 0",
        "fir 0 bias vim 4",
        "xmbias bias bias 0 0 sg13_lv_nmos w=1u l=16u m=40"]


def bracket(ref, code, th0=None):
    """(low, high, steps) of the bisection for a code at a reference, V; t > 0
    lowers the threshold."""
    if code == 0:
        half = ZERO[0] + ZERO[1] * abs(ref)
        return (ref - half, ref + half, ZERO[2])
    half, steps = ONE if abs(code) == 1 else FULL
    centre = th0 - code * STEP_GUESS
    return (centre - half, centre + half, steps)


def trim_pins(code, vdd):
    sign = 1 if code < 0 else 0
    mag = abs(code)
    bits = [sign] + [(mag >> b) & 1 for b in range(4, -1, -1)]
    return " ".join("vdd" if b else "0" for b in bits)


def deck(includes, vdd, temp, cases):
    """One bisection run at one temperature: cases are (cm, ref, code, low, high, steps)."""
    lines = ["* lilpamrx slicer_trim"]
    lines += [f".include {f}" for f in includes]
    # reltol 1e-4 and trtol 1: with ngspice's defaults a threshold moved by
    # 0.8 mV with the time step; so set, 25 ps steps agree with 5 ps within 0.05 mV
    lines += [".options reltol=1e-4 trtol=1",
              f"vdd vdd 0 {vdd}",
              f"vclk clk 0 pulse(0 {vdd} {T_EDGE} 30p 30p 1.57n 3.2n)"] + BIAS
    refs = {}
    for i, (cm, ref, code, lo, hi, steps) in enumerate(cases):
        if (cm, ref) not in refs:
            r = len(refs)
            refs[(cm, ref)] = r
            lines += [f"vrp{r} rp{r} 0 {cm + ref / 2:.4f}", f"vrn{r} rn{r} 0 {cm - ref / 2:.4f}"]
        r = refs[(cm, ref)]
        lines += [f"vd{i} vd{i} 0 0",
                  f"ep{i} inp{i} 0 vol='{cm} + v(vd{i})/2'",
                  f"en{i} inn{i} 0 vol='{cm} - v(vd{i})/2'",
                  f"xs{i} inp{i} inn{i} rp{r} rn{r} clk op{i} on{i} {trim_pins(code, vdd)} bias vdd 0 slicer",
                  f"cl{i} op{i} 0 4f"]   # output wire to the retimer, as in lane/slicers.sp
    n = len(cases)
    idx = " ".join(str(i) for i in range(n))
    steps = max(c[5] for c in cases)
    if any(c[5] != steps for c in cases):
        raise ValueError("one run bisects every case in the same number of steps")
    ctl = [".control", f"option temp={temp}", f"let lo = vector({n})*0", f"let hi = vector({n})*0"]
    for i, (cm, ref, code, lo, hi, _) in enumerate(cases):
        ctl += [f"let lo[{i}] = {lo!r}", f"let hi[{i}] = {hi!r}"]
    ctl += [f"repeat {steps}",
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
    return "\n".join(lines + ctl) + "\n"


def thresholds(work, name, includes, vdd, temp, cases):
    """Thresholds (mV) of the cases, each checked clear of its bracket's edges."""
    figs = run_deck(deck(includes, vdd, temp, cases), work, name=name)
    out = []
    for i, (cm, ref, code, lo, hi, steps) in enumerate(cases):
        key = f"th{i}"
        where = f"{temp:g} C, CM {cm} V, reference {ref * 1000:+g} mV, code {code:+d}"
        if key not in figs:
            raise SimError(f"threshold at {where} not printed")
        lo, hi = 1000 * lo, 1000 * hi
        res = (hi - lo) / 2 ** steps
        if not lo + 2 * res < figs[key] < hi - 2 * res:
            raise SimError(f"threshold at {where} at the edge of its bracket {lo:g}..{hi:g} mV "
                           f"({figs[key]:.3f} mV)")
        out.append(figs[key])
    return out


def group(work, includes, vdd, temp, cms):
    """Code 0, then the other codes about it: {(cm, ref, code): threshold mV}."""
    zero = [(cm, ref, 0, *bracket(ref, 0)) for cm in cms for ref in REFS]
    th = {c[:3]: v for c, v in zip(zero, thresholds(work, "zero", includes, vdd, temp, zero))}
    rest = [(cm, ref, code, *bracket(ref, code, th[(cm, ref, 0)] / 1000))
            for cm in cms for ref in REFS for code in CODES]
    for steps in sorted({c[5] for c in rest}):
        part = [c for c in rest if c[5] == steps]
        th.update({c[:3]: v for c, v in zip(part, thresholds(work, f"codes{steps}", includes, vdd, temp, part))})
    return th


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
            vdd, temp = CORNERS[a.dev]["vdd"], float(CORNERS[a.dev]["temp"])
        else:
            header, netlist = signoff_inputs()
            work = Path(a.work or os.environ.get("SIGNOFF_DIR") or ".").resolve()
            includes = [header, netlist]
            vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (SimError, KeyError, ValueError) as e:
        sys.exit(f"slicer_trim.py: error: {e}")
    temps = [T_TRAIN] + ([temp] if temp != T_TRAIN else [])
    # groups: one a temperature; one temperature alone is split by CM
    groups = [(t, CMS) for t in temps] if len(temps) > 1 else [(temps[0], CMS[:2]), (temps[0], CMS[2:])]
    th = {}
    with ThreadPoolExecutor(RUNS) as pool:
        jobs = [pool.submit(group, work / f"t{t:g}_{k}", includes, vdd, t, cms)
                for k, (t, cms) in enumerate(groups)]
        for (t, _), job in zip(groups, jobs):
            try:
                th.update({(t, *key): v for key, v in job.result().items()})
            except (SimError, ValueError) as e:
                sys.exit(f"slicer_trim.py: error: {e}")

    steps, devs, means, ranges = [], [], [], []
    for temp in temps:
        for cm in CMS:
            zero = None
            for ref in REFS:
                t0 = th[(temp, cm, ref, 0)]
                s_pos, s_neg = t0 - th[(temp, cm, ref, 1)], th[(temp, cm, ref, -1)] - t0
                r_pos, r_neg = t0 - th[(temp, cm, ref, 31)], th[(temp, cm, ref, -31)] - t0
                if zero is None:
                    zero = (s_pos, s_neg)
                dev = [100 * (s - z) / z for s, z in zip((s_pos, s_neg), zero)]
                steps += [s_pos, s_neg]
                devs += [abs(d) for d in dev]
                means += [r_pos / 31, r_neg / 31]
                ranges += [r_pos, r_neg]
                tag = f"t{temp:+.0f}_cm{round(cm * 100):03d}_ref{ref * 1000:+.0f}".replace("+", "p").replace("-", "m")
                print(f"offset_{tag}_mv = {t0 - 1000 * ref:.4f}")
                print(f"step_pos_{tag}_mv = {s_pos:.4f}")
                print(f"step_neg_{tag}_mv = {s_neg:.4f}")
                print(f"step_dev_pos_{tag}_pct = {dev[0]:.2f}")
                print(f"step_dev_neg_{tag}_pct = {dev[1]:.2f}")
                print(f"range_pos_{tag}_mv = {r_pos:.3f}")
                print(f"range_neg_{tag}_mv = {r_neg:.3f}")
    print(f"trim_step_min_mv = {min(steps):.4f}")
    print(f"trim_step_max_mv = {max(steps):.4f}")
    print(f"trim_step_ref_dev_max_pct = {max(devs):.2f}")
    print(f"trim_step_mean_min_mv = {min(means):.4f}")
    print(f"trim_step_mean_max_mv = {max(means):.4f}")
    print(f"trim_range_min_mv = {min(ranges):.3f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")


if __name__ == "__main__":
    main()
