"""Long runs and margins of the lane model at every corner, outside CI (make long-runs).

    python3 bench/long_runs.py [--blocks C=FOLDER ...] [--lane N=FOLDER ...] [--corners tt,ss_hot,ff_cold]

For each corner, the lane model of that corner's `blocks` run (run here by
`signoff sim`, or a finished run folder of `blocks` or `lane` given with
--blocks) read back deck by deck, with the trained codes it recorded:
  - a time-domain run of 2^20 PRBS31 symbols (Gray PAM4, one stretch) with random jitter
    and slicer noise drawn per symbol (model/long_run.py), at the
    specification's noise and at the measured noise: error counts and SER
    estimates beside the statistical SER, and the bathtub of the same run;
  - the PHASE margin scan: the smallest pattern eye and statistical eye at
    1e-12 against PHASE over the trained code +-12.
At tt, the transistor lane at PHASE offsets (bench/lane.py lane --phase-offset).
"""
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import blocks as blocks_module  # noqa: E402
from bench import plots, prbs  # noqa: E402
from bench.blocks import NOISE_PAD, PATTERN, RJ, RUN_STATE  # noqa: E402
from bench.decks_lane import DAC, N_SLICERS, PHASE_STEP, UI, BenchError, Lane  # noqa: E402
from bench.ngspice import figures_of  # noqa: E402
from model import link  # noqa: E402
from model import long_run as lr  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
N_SYMBOLS = 1 << 20            # counted symbols of a long run
PRBS_STATE = 0x2F1A3C5D        # PRBS31 start: from all ones its longest runs come first, sparse for ~1e6 bits
SEED = 20261220                # jitter and noise draws (one stream a corner, offset by its index)
BATHTUB_STEP = 25e-12          # one PHASE code
SCAN_CODES = range(-12, 13)
LANE_OFFSETS = (-8, -4, 0, 4, 8)
EYE_FLOOR = 60e-3              # the eye height the timing margin is read at (and 0)
PROB = 1e-12
CFG = "signoff/lilpamrx.toml"


def figures(path):
    """Every 'name = number' line of a log, the last of each name."""
    return figures_of(Path(path).read_text(errors="replace"))


class Recorded(Lane):
    """A finished run folder read back: each deck's figures from its log, its
    waveforms from its files; nothing is simulated."""

    def __init__(self, folder):
        self.work = Path(folder).resolve()
        header = (self.work / "header.spice").read_text()
        self.corner = header.split()[1]
        self.temp = float(re.search(r"^\.temp\s+(\S+)", header, re.M).group(1))
        self.vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))

    def run(self, name, title, body, control, temp=None, lane=True, progress=None):
        log = self.work / name / f"{name}.log"
        if not log.is_file():
            raise BenchError(f"{log} is missing: the run folder holds no deck '{name}'")
        figs = figures(log)
        if not figs:
            raise BenchError(f"{log}: no figure printed")
        return figs


def replay(folder, work):
    """The lane model of a finished blocks (or lane) run: blocks() again on a
    copy of its deck outputs, the codes and trims as the run recorded them.
    The replay must print the run's figures."""
    folder = Path(folder)
    rec = figures(folder / "command.log")
    if "phase" not in rec or "ser_log10" not in rec:
        raise BenchError(f"{folder}/command.log: the run did not reach its SER (no phase or ser_log10)")
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(folder, work, ignore=shutil.ignore_patterns("lane", "rtl", "train", "*.png"))

    def recorded_codes(params_path, phase, work_, m25, out, track_path=None):
        # the run's codes after its tracking at the corner's temperature
        codes = {k: int(rec[f"code_{k}"]) for k in DAC}
        trims = [int(rec[f"trim_{i}"]) for i in range(N_SLICERS)]
        return codes, trims, rec.get("train_state") == RUN_STATE and rec.get("train_cause") == 0

    got = {}
    saved = blocks_module.train_codes
    blocks_module.train_codes = recorded_codes
    try:
        blk = blocks_module.blocks(Recorded(work), lambda k, v: got.__setitem__(k, v))
    finally:
        blocks_module.train_codes = saved
    for k in ("phase", "model_eye_min_mv", "model_pattern_eye_min_mv", "noise_total_mv",
              "midband_gain_db", "ser_log10", "ser_measured_log10"):
        if not math.isclose(got[k], rec[k], rel_tol=1e-4, abs_tol=1e-3):
            raise BenchError(f"replay of {folder}: {k} = {got[k]:.6g}, the run printed {rec[k]:.6g}")
    return blk, got, rec


def long_run(blk, got, n_sym, seed):
    """The time-domain run at the two noise levels over the bathtub's offsets."""
    m = blk["model"]
    t_s = m.instant(blk["phase"])
    th = np.asarray(blk["thresholds"])
    th3 = np.array([[th[p], th[4 + p], th[8 + p]] for p in range(4)])
    gain = 10 ** (got["midband_gain_db"] / 20)
    sigmas = {"spec": NOISE_PAD * gain, "measured": got["noise_total_mv"] * 1e-3}
    # PRBS31 from PRBS_STATE, 2 x (count + span) bits, Gray PAM4
    ks, _ = link.cursors(m.t, m.p, UI, t_s)
    n_all = n_sym + ks[-1] + 2
    sym = lr.gray_symbols(lr.prbs31_bits(2 * n_all, PRBS_STATE), prbs.LEVEL_OF_GRAY)
    rng = np.random.default_rng(seed)
    jitter = rng.standard_normal(n_all) * RJ
    z = rng.standard_normal((n_all, 3))
    thresholds = th3[np.arange(n_all) % 4]              # symbol n on phase n mod 4
    therm = [prbs.level_of_therm(c) for c in range(8)]
    n_span = int(round(0.5 * UI / BATHTUB_STEP))
    offsets = np.arange(-n_span, n_span + 1) * BATHTUB_STEP
    rows = []
    for d in offsets:
        v = lr.levels_at(m.t, m.p, UI, t_s + d, sym, jitter, m.f)
        ok = np.isfinite(v)
        s, vv, tt_, zz = sym[ok], v[ok], thresholds[ok], z[ok]
        _, lo0, up0 = lr.decide(vv, s, tt_, np.zeros_like(zz), therm)
        row = dict(offset_s=float(d), symbols=int(ok.sum()),
                   margin_min_mv=float(min(np.nanmin(lo0), np.nanmin(up0))) * 1e3)
        for name, sig in sigmas.items():
            levels, lo, up = lr.decide(vv, s, tt_, zz * sig, therm)
            fit, meanq = lr.ser_estimates(s, lo, up, lo0, up0, sig)
            row[name] = dict(errors=int((levels != s).sum()), tail_fit=fit, mean_q=meanq)
        rows.append(row)
    # the statistical SER and bathtub, each the mean over the four phases' thresholds
    stat = {name: float(np.mean([link.ser(m.t, m.p, UI, t_s, th3[p], sig, RJ, m.f) for p in range(4)]))
            for name, sig in sigmas.items()}
    curves = [link.bathtub(m.t, m.p, UI, t_s, th3[p], list(sigmas.values()), RJ, m.f, step=5e-12)
              for p in range(4)]
    tub = dict(offset_s=curves[0][0].tolist(),
               **{name: np.mean([c[1][i] for c in curves], axis=0).tolist() for i, name in enumerate(sigmas)})
    return dict(sigmas=sigmas, rows=rows, stat=stat, stat_bathtub=tub)


def margin_scan(blk, got):
    """Smallest pattern eye and statistical eye at PROB (specification's noise, 8 ps) against PHASE."""
    m = blk["model"]
    t_s = m.instant(blk["phase"])
    sig = NOISE_PAD * 10 ** (got["midband_gain_db"] / 20)
    out = []
    for n in SCAN_CODES:
        ks, c = link.cursors(m.t, m.p, UI, t_s + n * PHASE_STEP)
        pattern = min(link.eye_heights(link.pattern_levels(ks, c, PATTERN, m.f), PATTERN))
        stat = min(lr.stat_eye_heights(m.t, m.p, UI, t_s + n * PHASE_STEP, sig, RJ, m.f, PROB))
        out.append(dict(code=n, pattern_mv=pattern * 1e3, stat_mv=stat * 1e3))
    return out


def margins(codes, eyes_mv):
    """Early and late timing margins (ps) where the eye falls to EYE_FLOOR and to 0."""
    d = np.asarray(codes, float) * PHASE_STEP * 1e12
    res = {}
    for name, level in (("60", EYE_FLOOR * 1e3), ("0", 0.0)):
        res[name] = lr.crossings(d, eyes_mv, level)
    return res


def cpu_s():
    r = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(x.ru_utime + x.ru_stime for x in r)


# ---------------------------------------------------------------- runs
def signoff_sim(bench, corner, out):
    """One `signoff sim` run into its own folder; returns the bench's run folder."""
    log = out.parent / f"{out.name}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh:
        subprocess.run(["signoff", "sim", CFG, bench, "--corner", corner, "--out", str(out)],
                       cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
    folder = out / "spec" / bench / corner
    if not (folder / "command.log").is_file():
        raise BenchError(f"signoff sim {bench} --corner {corner}: no run folder (see {log})")
    return folder


def lane_offset(env_folder, spice_dir, offset, work):
    """The transistor lane at tt with PHASE moved by `offset`, run directly
    with the sign-off environment of a finished run (signoff sim passes no options)."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    header = (env_folder / "header.spice").read_text()
    env = dict(os.environ, SIGNOFF_HEADER=str(env_folder / "header.spice"),
               SIGNOFF_NETLIST=str(env_folder / "cells.spice"), SIGNOFF_CORNER=header.split()[1],
               SIGNOFF_VDD=re.search(r"^\.param vdd=(\S+)", header, re.M).group(1),
               SIGNOFF_TEMP=re.search(r"^\.temp\s+(\S+)", header, re.M).group(1),
               SIGNOFF_DIR=str(work), SPICE_USERINIT_DIR=str(spice_dir))
    with open(work / "command.log", "w") as fh:
        subprocess.run([sys.executable, "bench/lane.py", "lane", "--phase-offset", str(offset), "--work", str(work)],
                       cwd=ROOT, env=env, stdout=fh, stderr=subprocess.STDOUT)
    return work


def lane_point(folder, offset):
    f = figures(Path(folder) / "command.log")
    if "eye_height_min_mv" not in f:
        return dict(code=offset, folder=str(folder), missing=True)
    return dict(code=offset, folder=str(folder), eye_mv=f["eye_height_min_mv"],
                errors=f.get("symbol_errors"), checked=f.get("symbols_checked"), cpu_s=f.get("cpu_s"),
                model_error_pct=f.get("model_error_pct"))


def run_all(a, out):
    """The blocks runs and the tt lane runs, two at a time; returns their
    folders. The tt lane run at offset 0 (signoff sim) stands for tt's blocks
    run, and its ngspice setup serves the offset runs."""
    blocks_at = dict(x.split("=", 1) for x in a.blocks)
    lanes_at = {int(k): v for k, v in (x.split("=", 1) for x in a.lane)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        f_lane0 = None
        if 0 not in lanes_at and not a.no_lane:
            f_lane0 = pool.submit(signoff_sim, "lane", "tt", out / "signoff" / "lane_tt")
        has_lane0 = f_lane0 is not None or 0 in lanes_at
        f_blocks = {c: pool.submit(signoff_sim, "blocks", c, out / "signoff" / f"blocks_{c}")
                    for c in a.corners if c not in blocks_at and not (c == "tt" and has_lane0)}
        if f_lane0 is not None:
            lanes_at[0] = str(f_lane0.result())
        if has_lane0 and "tt" in a.corners and "tt" not in blocks_at:
            blocks_at["tt"] = lanes_at[0]
        f_off = {}
        if not a.no_lane:
            env_folder = Path(lanes_at[0])
            spice = env_folder.parents[2] / "spice"          # OUT/spec/lane/tt -> OUT/spice
            if not (spice / ".spiceinit").is_file():
                raise BenchError(f"{spice}/.spiceinit is missing: the offset runs take the tt lane run's "
                                 "ngspice setup (a signoff sim run folder)")
            for n in LANE_OFFSETS:
                if n not in lanes_at:
                    f_off[n] = pool.submit(lane_offset, env_folder, spice, n, out / f"lane_tt_p{n}")
        for c, f in f_blocks.items():
            blocks_at[c] = str(f.result())
        for n, f in f_off.items():
            lanes_at[n] = str(f.result())
    return blocks_at, lanes_at


# ---------------------------------------------------------------- plots
def plot_scan(path, scans, lane_pts):
    plt = plots.pyplot()
    fig, ax = plt.subplots(figsize=(6, 4.3))
    colours = {"tt": "#1f77b4", "ss_hot": "#d62728", "ff_cold": "#2ca02c"}
    for c, rows in scans.items():
        x = [r["code"] for r in rows]
        ax.plot(x, [r["pattern_mv"] for r in rows], color=colours[c], lw=1.2, label=f"{c} model, pattern eye")
        ax.plot(x, [r["stat_mv"] for r in rows], color=colours[c], lw=1.0, ls="--",
                label=f"{c} model, statistical at 1e-12")
    pts = [p for p in lane_pts if not p.get("missing")]
    if pts:
        ax.plot([p["code"] for p in pts], [p["eye_mv"] for p in pts], "ko", ms=5,
                label="tt transistor lane, pattern eye")
    ax.axhline(EYE_FLOOR * 1e3, color="grey", lw=0.6, ls=":")
    ax.axhline(0, color="k", lw=0.6)
    ax.set_ylim(-150, None)
    ax.set_xlabel("PHASE offset from the trained code (25 ps a code)")
    ax.set_ylabel("smallest eye height (mV)")
    ax.set_title("PHASE margin scan, trained codes; statistical eye with 1 mV rms at the pad, 8 ps rms",
                 fontsize=8)
    ax.grid(alpha=0.3)
    fig.legend(*ax.get_legend_handles_labels(), fontsize=6.5, ncol=3, loc="lower center")
    fig.tight_layout(rect=(0, 0.14, 1, 1))
    fig.savefig(path, dpi=80)
    plt.close(fig)


def plot_tubs(path, results):
    plt = plots.pyplot()
    fig, axes = plt.subplots(1, len(results), figsize=(3.3 * len(results), 3.6), sharey=True)
    axes = np.atleast_1d(axes)
    for ax, (c, r) in zip(axes, results.items()):
        tub = r["stat_bathtub"]
        for name, colour in (("spec", "#1f77b4"), ("measured", "#d62728")):
            sig = r["sigmas"][name] * 1e3
            ax.semilogy(np.asarray(tub["offset_s"]) / UI, np.maximum(tub[name], 1e-30), color=colour, lw=1,
                        label=f"statistical, {sig:.2f} mV")
            d = np.array([row["offset_s"] for row in r["rows"]]) / UI
            fit = np.array([row[name]["tail_fit"] for row in r["rows"]])
            mq = np.array([row[name]["mean_q"] for row in r["rows"]])
            cnt = np.array([row[name]["errors"] / row["symbols"] for row in r["rows"]])
            ax.semilogy(d, np.maximum(fit, 1e-30), "o", color=colour, ms=3, mfc="none", label="run, tail fit")
            ax.semilogy(d, np.maximum(mq, 1e-30), "x", color=colour, ms=3, label="run, mean Q")
            sel = cnt > 0
            ax.semilogy(d[sel], cnt[sel], "s", color=colour, ms=2.5, label="run, errors / symbols")
        ax.axhline(1e-12, color="k", lw=0.6, ls="--")
        ax.set_ylim(1e-30, 1)
        ax.set_title(f"{c}, {r['temp_c']:g} C", fontsize=9)
        ax.set_xlabel("sampling offset (UI)")
        ax.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("SER (model)")
    fig.legend(*axes[0].get_legend_handles_labels(), fontsize=6, ncol=4, loc="lower center")
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    fig.savefig(path, dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--blocks", action="append", default=[], metavar="C=FOLDER",
                    help="a finished blocks or lane run folder of corner C (else signoff sim runs blocks)")
    ap.add_argument("--lane", action="append", default=[], metavar="N=FOLDER",
                    help="a finished tt lane run folder at PHASE offset N (else it is run)")
    ap.add_argument("--no-lane", action="store_true", help="no transistor lane runs (only the given ones)")
    ap.add_argument("--symbols", type=int, default=N_SYMBOLS)
    ap.add_argument("--out", default=str(ROOT / "build" / "long_runs"))
    ap.add_argument("--plots", action="store_true", help="also write the two plots into doc/plots/")
    ap.add_argument("--replot", action="store_true",
                    help="no model runs: the corners from OUT/results.json, the lane runs (given or in OUT) read again")
    a = ap.parse_args()
    a.corners = [c for c in a.corners.split(",") if c]
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    def say(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        if a.replot:
            results = json.loads((out / "results.json").read_text())["corners"]
            scans = {c: r["scan"] for c, r in results.items()}
            lanes_at = {n: out / f"lane_tt_p{n}" for n in LANE_OFFSETS}
            lanes_at[0] = out / "signoff" / "lane_tt" / "spec" / "lane" / "tt"
            lanes_at.update({int(k): v for k, v in (x.split("=", 1) for x in a.lane)})
            a.corners = []
        else:
            blocks_at, lanes_at = run_all(a, out)
            results, scans = {}, {}
        for c in a.corners:
            t0 = cpu_s()
            blk, got, rec = replay(Path(blocks_at[c]), out / c / "replay")
            r = long_run(blk, got, a.symbols, SEED + CORNERS.index(c))
            r.update(corner=c, temp_c=blk["model"].temp, phase=blk["phase"], codes=blk["codes"],
                     trained=blk["trained"], blocks=str(blocks_at[c]),
                     blocks_ser_log10=rec["ser_log10"], blocks_ser_measured_log10=rec["ser_measured_log10"])
            scans[c] = margin_scan(blk, got)
            r["scan"] = scans[c]
            r["scan_margins_ps"] = {k: margins([x["code"] for x in scans[c]], [x[k] for x in scans[c]])
                                    for k in ("pattern_mv", "stat_mv")}
            r["cpu_s"] = cpu_s() - t0
            results[c] = r
            zero = r["rows"][len(r["rows"]) // 2]
            for name in ("spec", "measured"):
                say(f"{c}_{name}_sigma_mv", r["sigmas"][name] * 1e3)
                say(f"{c}_{name}_errors", zero[name]["errors"])
                say(f"{c}_{name}_ser_tail_fit_log10", math.log10(max(zero[name]["tail_fit"], 1e-300)))
                say(f"{c}_{name}_ser_mean_q_log10", math.log10(max(zero[name]["mean_q"], 1e-300)))
                say(f"{c}_{name}_ser_statistical_log10", math.log10(max(r["stat"][name], 1e-300)))
            say(f"{c}_symbols", zero["symbols"])
            say(f"{c}_margin_min_noise_free_mv", zero["margin_min_mv"])
            say(f"{c}_cpu_s", r["cpu_s"])
        lane_pts = [lane_point(f, n) for n, f in sorted(lanes_at.items()) if (Path(f) / "command.log").is_file()]
        lane_margins = None
        pts = [p for p in lane_pts if not p.get("missing")]
        if len(pts) >= 3:
            lane_margins = margins([p["code"] for p in pts], [p["eye_mv"] for p in pts])
        for p in lane_pts:
            if p.get("missing"):
                print(f"note: lane run at offset {p['code']} printed no eye ({p['folder']})", flush=True)
            else:
                say(f"lane_tt_p{p['code']}_eye_mv", p["eye_mv"])
        (out / "results.json").write_text(json.dumps(dict(corners=results, lane=lane_pts,
                                                           lane_margins_ps=lane_margins), indent=1) + "\n")
        paths = [(out / "phase_scan.png", out / "ser_longrun.png")]
        if a.plots:
            paths.append((ROOT / "doc" / "plots" / "phase_scan.png", ROOT / "doc" / "plots" / "ser_longrun.png"))
        for scan_png, tub_png in paths:
            plot_scan(scan_png, scans, lane_pts)
            plot_tubs(tub_png, results)
        print(f"note: results in {out / 'results.json'}", flush=True)
    except (BenchError, ValueError, RuntimeError, KeyError) as e:
        print(f"long_runs.py: error: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
    say("cpu_s", cpu_s())


if __name__ == "__main__":
    main()
