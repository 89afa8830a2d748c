"""Slicer trim step and range over input CM, reference and temperature."""
import argparse
import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.ngspice import CORNERS, SimError, dev_header, run_deck, signoff_inputs, temps_in  # noqa: E402

CMS = (0.85, 1.00, 1.15)         # gain2's output CM over corners and -40..105 C, with margin; the step is monotonic in CM
REFS = (0.0, 0.187, -0.187, 0.300, -0.300)   # refp - refn, V: the data slicers' and the roaming slicer's
CODES = (0, 1, -1, 31, -31)
T_TRAIN = 25.0                   # the logic trains at 25 C (the architecture, training temperature)
# ngspice runs at a time: three, not one, so that a corner's 30 runs end
# within the bench's 5 minutes beside the lanes (one at a time: 4.7 minutes
# at ss_hot with nothing beside it; CI stopped there)
JOBS = 3
STEPS = 8                        # bisection steps: cells of 0.03..0.04 mV at codes 0 and +-1, 0.5 mV at +-31
# range brackets (V below the threshold at code 0) by |reference| (mV) and
# whether the code's sign opposes the reference's (the side that reaches
# further): 49..129 mV and 76..232 mV at the locked corners, 25 C and theirs
RANGE_BRACKETS = {(0, False): (0.020, 0.148), (187, False): (0.030, 0.158), (187, True): (0.040, 0.168),
                  (300, False): (0.040, 0.168), (300, True): (0.080, 0.336)}   # the last in 1 mV cells
T_EDGE = 0.1e-9                  # clock's rising edge in each bisection transient
T_READ = 1.15e-9                 # output read 1.05 ns after the edge: slow near-threshold decisions resolve


def bracket(code, ref):
    """Search bracket (V) of the threshold for a code at a reference; t > 0 lowers the threshold."""
    if code == 0:
        lo, hi = -0.004, 0.004               # no mismatch here: offset < 0.2 mV
    elif abs(code) == 1:
        lo, hi = -0.01025, -0.00025          # one step 1.7..5.9 mV at the locked corners
    else:
        near, far = RANGE_BRACKETS[(round(abs(ref) * 1000), ref * code < 0)]
        lo, hi = -far, -near
    if code < 0:
        lo, hi = -hi, -lo
    return ref + lo, ref + hi


def ref_tag(ref):
    mv = round(ref * 1000)
    return "ref0" if mv == 0 else f"ref{'pos' if mv > 0 else 'neg'}{abs(mv)}"


def trim_pins(code, vdd):
    sign = 1 if code < 0 else 0
    mag = abs(code)
    bits = [sign] + [(mag >> b) & 1 for b in range(4, -1, -1)]
    return " ".join("vdd" if b else "0" for b in bits)


def deck(includes, vdd, temp, cm, ref):
    """One run: a slicer for each code at one CM, reference and temperature,
    all bisected together."""
    lines = ["* lilpamrx slicer_trim"]
    lines += [f".include {f}" for f in includes]
    # trtol 1: with ngspice's defaults a threshold moved by 0.8 mV with the
    # time step. reltol 5e-4, as in slicer_cal: against 1e-4 (ss_hot, every
    # condition) steps moved one cell at most and ranges one or two, for 40 % less CPU
    lines += [".options reltol=5e-4 trtol=1",
              f"vdd vdd 0 {vdd}",
              f"vclk clk 0 pulse(0 {vdd} {T_EDGE} 30p 30p 1.57n 3.2n)",
              f"vrp refp 0 {cm + ref / 2:.6g}",
              f"vrn refn 0 {cm - ref / 2:.6g}"]
    for i, code in enumerate(CODES):
        lines += [f"vd{i} vd{i} 0 0",
                  f"ep{i} inp{i} 0 vol='{cm} + v(vd{i})/2'",
                  f"en{i} inn{i} 0 vol='{cm} - v(vd{i})/2'",
                  f"xs{i} inp{i} inn{i} refp refn clk op{i} on{i} {trim_pins(code, vdd)} vdd 0 slicer",
                  f"cl{i} op{i} 0 4f"]   # output wire to the retimer, as in lane/slicers.sp
    n = len(CODES)
    idx = " ".join(str(i) for i in range(n))
    ctl = [".control", f"option temp={temp:g}", f"let lo = vector({n})*0", f"let hi = vector({n})*0"]
    for i, code in enumerate(CODES):
        lo, hi = bracket(code, ref)
        ctl += [f"let lo[{i}] = {lo:.6g}", f"let hi[{i}] = {hi:.6g}"]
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
    return "\n".join(lines + ctl) + "\n"



def thresholds(includes, vdd, temp, cm, ref, work):
    """{code: threshold mV} at one temperature, CM and reference, each
    checked inside its bracket."""
    figs = run_deck(deck(includes, vdd, temp, cm, ref), work, name="slicer_trim")
    got = temps_in((work / "slicer_trim.log").read_text(errors="replace"))
    if len(got) != STEPS or any(abs(t - temp) > 1e-6 for t in got):
        raise SimError(f"{work}: {len(got)} analyses at {sorted(set(got))} C, expected {STEPS} at {temp:g} C")
    th = {}
    for i, code in enumerate(CODES):
        where = f"CM {cm} V, reference {ref * 1000:+g} mV, code {code:+d}, {temp:g} C"
        if f"th{i}" not in figs:
            raise SimError(f"threshold at {where} not printed")
        lo, hi = (1000 * v for v in bracket(code, ref))
        res = (hi - lo) / 2 ** STEPS
        if not lo + 2 * res < figs[f"th{i}"] < hi - 2 * res:
            raise SimError(f"threshold at {where} at the edge of its bracket "
                           f"{lo:g}..{hi:g} mV ({figs[f'th{i}']:.3f} mV)")
        th[code] = figs[f"th{i}"]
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
        temps = [T_TRAIN] if temp == T_TRAIN else [T_TRAIN, temp]
        # a run for each temperature, CM and reference: one deck of all 75
        # slicers cost 2.2 x the CPU of fifteen of 5 (its time steps follow every decision)
        runs = [(t, cm, ref) for t in temps for ref in REFS for cm in CMS]
        with ThreadPoolExecutor(JOBS) as pool:
            futures = [pool.submit(thresholds, includes, vdd, t, cm, ref,
                                   work / f"t{t:g}_cm{round(cm * 100):03d}_{ref_tag(ref)}") for t, cm, ref in runs]
            try:
                th = {run: f.result() for run, f in zip(runs, futures)}
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
    except (SimError, KeyError, ValueError) as e:
        sys.exit(f"slicer_trim.py: error: {e}")

    # per temperature, CM and reference: the steps from code 0 to +-1, the ranges to +-31
    rows = []
    for t in temps:
        for ref in REFS:
            for cm in CMS:
                x = th[(t, cm, ref)]
                rows.append(dict(temp_c=t, cm_v=cm, ref_mv=round(ref * 1000), offset_mv=x[0] - 1000 * ref,
                                 step_pos_mv=x[0] - x[1], step_neg_mv=x[-1] - x[0],
                                 range_pos_mv=x[0] - x[31], range_neg_mv=x[-31] - x[0]))
    with open(work / "slicer_trim.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: f"{v:.4f}" if isinstance(v, float) else v for k, v in r.items()})

    def report(name, sel, keys, pick, digits):
        """Print the least or largest of keys over the rows sel; return where it lies."""
        v, i, k = pick(((r[k], i, k) for i, r in enumerate(sel) for k in keys), key=lambda w: w[0])
        r = sel[i]
        print(f"{name} = {v:.{digits}f}")
        code = f"{'+' if 'pos' in k else '-'}{1 if 'step' in k else 31}"
        at = f", reference {r['ref_mv']:+d} mV" if len({x["ref_mv"] for x in sel}) > 1 else ""
        return f"{v:.{digits - 1}f} mV ({r['temp_c']:g} C, CM {r['cm_v']} V{at}, code {code})"

    steps, ranges = ("step_pos_mv", "step_neg_mv"), ("range_pos_mv", "range_neg_mv")
    notes = [f"step {report('trim_step_min_mv', rows, steps, min, 4)} .. {report('trim_step_max_mv', rows, steps, max, 4)}, "
             f"range {report('trim_range_min_mv', rows, ranges, min, 3)}"]
    # the mean step over +-31: below the first on the side that the reference weakens, above on the other
    means = [r[k] / 31 for r in rows for k in ranges]
    print(f"trim_step_mean_min_mv = {min(means):.4f}")
    print(f"trim_step_mean_max_mv = {max(means):.4f}")
    for ref in REFS:
        sel = [r for r in rows if r["ref_mv"] == round(ref * 1000)]
        tag = ref_tag(ref)
        notes.append(f"at reference {ref * 1000:+g} mV: step {report(f'trim_step_min_{tag}_mv', sel, steps, min, 4)}"
                     f" .. {report(f'trim_step_max_{tag}_mv', sel, steps, max, 4)}, "
                     f"range {report(f'trim_range_min_{tag}_mv', sel, ranges, min, 3)}")
    for line in notes:
        print(f"note: {line}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")


if __name__ == "__main__":
    main()
