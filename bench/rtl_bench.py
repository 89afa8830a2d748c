"""The RTL bench: rx_top against the lane model in closed-loop scenarios.

Scenarios are the cocotb tests of tests/rtl/lane_loop.py (Icarus), run one
after another in --jobs simulator processes on one build; each runs to its end,
from its own reset, and records its checks in its own folder. The tt lane model is
tests/cases/lane_model_tt.json; cold_to_hot trains on the ss model at -40 C
and runs on the one at 105 C (lane_model_ss_m40.json, lane_model_ss_105.json).
Prints one line a scenario (CPU seconds from its start to its end) and one a
process (the simulator's start beside), then the figures `failures` (failed checks, plus
one for each scenario that did not end), `scenarios` (those that ran to their
end) and `cpu_s`. The training trace plot (the warm-up drift scenario:
training, then tracking in RUN) goes to the run folder, and with --plots also
to doc/plots/training_trace.png.

    python3 bench/rtl_bench.py [--params FILE] [--only NAME ...] [--plots] [--jobs N]
"""
import argparse
import csv
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from xml.etree import ElementTree

# one thread a simulator, before numpy loads: OpenBLAS's idle threads spin beside the loop
# (4 % of the bench's CPU)
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import train as training  # noqa: E402
from model import lane_model  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "lane_model_tt.json"
SS_CASES = {"m40": ROOT / "tests" / "cases" / "lane_model_ss_m40.json",
            "105": ROOT / "tests" / "cases" / "lane_model_ss_105.json"}
SCENARIOS = ("bringup", "cal_range", "data_in_cal", "live_in_every_cal", "parked_l2",
             "parked_l2_window",
             "level_range", "level_edge", "threshold_clamp", "shift_up_80", "shift_down_80", "weak_signal",
             "adapt_timeout", "common_offset", "phase_write", "slip_write",
             "injected_errors", "restart_in_run", "registers", "reset_known", "bias_timeout",
             "warm_up_drift", "drift_untracked", "cold_to_hot", "level_jump_in_run")
PLOTTED = "warm_up_drift"      # the training trace: training, then tracking through a drift


def verdicts(xml):
    """Test name -> True (passed) or False (failure or error) from cocotb's results file."""
    if not xml.exists():
        return {}
    out = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        out[case.get("name")] = case.find("failure") is None and case.find("error") is None
    return out


def run_process(args):
    """Scenarios one after another in one simulator process, on the shared build; each writes
    its own folder. Returns the results (a scenario that did not end is recorded, never
    dropped) and the process's CPU seconds, its start included."""
    index, names, work, runner, build, settings = args
    t0 = training.cpu_s()
    folder = work / f"process{index}"
    folder.mkdir(parents=True, exist_ok=True)
    for n in names:
        (work / n / "result.json").unlink(missing_ok=True)
    (folder / "config.json").write_text(json.dumps(dict(settings, out=str(work)), indent=1) + "\n")
    # the runner hands this process's sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(ROOT / "tests" / "rtl")):
        if path not in sys.path:
            sys.path.insert(0, path)
    env = {"LANE_LOOP_CONFIG": str(folder / "config.json"), "COCOTB_ANSI_OUTPUT": "0"}
    stopped = None
    try:
        runner.test(test_module="lane_loop", hdl_toplevel="train_tb", build_dir=build, test_dir=folder,
                    test_filter=r"^lane_loop\.(" + "|".join(names) + r")$", extra_env=env,
                    results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    except SystemExit as e:
        # the runner exits on a failed simulator: the scenarios it left are recorded below
        stopped = f"the simulator stopped (exit {e.code})"
    passed = verdicts(folder / "results.xml")
    results = []
    for n in names:
        res = work / n / "result.json"
        if passed.get(n) and res.exists():
            results.append(json.loads(res.read_text()))
            continue
        why = ("an exception" if n in passed else stopped or "not run") + f", see {folder / 'sim.log'}"
        results.append(dict(scenario=n, completed=False, checks=[], error=why, cpu_s=None))
    return results, training.cpu_s() - t0


def best_phase(params):
    """PHASE at the widest PRBS7Q pattern eye of the model (DR-4); (phase, eye in V)."""
    lane = lane_model.Lane(params)
    eyes = [(lane.pattern_eye(p), p) for p in range(32)]
    eye, phase = max(eyes)
    return phase, eye


def make_case(src, dest=PARAMS, what="the lane model of a tt `blocks` run"):
    """A case file (tests/cases/lane_model_*.json) from a `blocks` run's lane model (make rtl-case)."""
    src, dest = Path(src), Path(dest)
    if not src.is_file():
        raise SystemExit(f"make-case: {src} does not exist: the blocks run did not write its lane model")
    params = json.loads(src.read_text())
    stand_in = json.loads(PARAMS.read_text()) if PARAMS.exists() else {}
    note = ""
    if not any(params["offset_v"]) and stand_in.get("offset_v"):
        # the blocks run simulates no mismatch: keep fixed slicer offsets for the trim search
        params["offset_v"] = stand_in["offset_v"]
        note = "; offset_v: the fixed offsets of the earlier stand-in (blocks simulates no mismatch)"
    origin = params.get("generator", "")
    params["generator"] = f"make rtl-case: {what} ({origin})" + note
    keys = list(params)
    lines = ["{"] + [f" {json.dumps(k)}: {json.dumps(params[k])}" + ("," if i < len(keys) - 1 else "")
                     for i, k in enumerate(keys)] + ["}"]
    dest.write_text("\n".join(lines) + "\n")
    print(f"wrote {dest} from {src}")


def plot_trace(trace_csv, params, png, drift_word=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = list(csv.DictReader(open(trace_csv)))
    dac = {k: params["dac_v"][k] for k in ("hi", "lo", "mid", "roam")}
    zero = params.get("zero_v", {})
    w = [int(r["word"]) for r in rows]

    def mv(r, k, bit, sign=1):
        # a DAC in zero gives its zero output
        v = zero.get(k, 0.0) if int(r["zero"]) >> bit & 1 else dac[k][int(r[k])]
        return sign * v * 1e3
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(w, [mv(r, "roam", 3) for r in rows], lw=0.6, color="0.5", label="roaming slicer")
    ax.plot(w, [mv(r, "hi", 0) for r in rows], lw=1.2, label="T_hi")
    ax.plot(w, [mv(r, "mid", 2) for r in rows], lw=1.2, label="T_mid")
    ax.plot(w, [mv(r, "lo", 1, -1) for r in rows], lw=1.2, label="-T_lo")
    names = ("RESET", "BIAS", "IDLE", "CAL", "CHECK", "ADAPT", "RUN", "FAULT")
    last = None
    labels = 0
    for r in rows:
        s = int(r["state"])
        if s != last:
            ax.axvline(int(r["word"]), color="0.85", lw=0.8, zorder=0)
            if s in (2, 3, 5, 6):
                # staggered: the first states are close together
                ax.text(int(r["word"]) + 40, 315 - 45 * (labels % 3), names[s], fontsize=7, va="top")
                labels += 1
            last = s
    if drift_word is not None:
        ax.axvline(drift_word, color="0.6", lw=0.8, ls="--", zorder=0)
        ax.text(drift_word + 40, -300, "levels +5 %", fontsize=7)
    ax.set_xlabel("word clocks (6.4 ns)")
    ax.set_ylabel("threshold at the slicer (mV)")
    ax.set_ylim(-330, 330)
    ax.legend(fontsize=7, loc="lower right")
    source = "stand-in" if params.get("generator", "").startswith("hand-made") else params.get("corner", "")
    ax.set_title(f"Training, then tracking in RUN on the lane model ({source}), warm-up drift scenario",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default=str(PARAMS))
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--plots", action="store_true", help="also write doc/plots/training_trace.png")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--work", default=None)
    ap.add_argument("--make-case", metavar="JSON", help="write the case file from this tt blocks run's lane model")
    ap.add_argument("--make-ss-cases", metavar="DIR",
                    help="write the ss case files at -40 and 105 C from this ss_hot blocks run's folder")
    a = ap.parse_args()
    if a.make_case or a.make_ss_cases:
        if a.make_case:
            make_case(a.make_case)
        if a.make_ss_cases:
            for tag, temp in (("m40", "-40"), ("105", "105")):
                make_case(Path(a.make_ss_cases) / f"lane_model_ss_hot_{tag}.json", SS_CASES[tag],
                          f"the lane model at {temp} C of a ss_hot `blocks` run")
        return 0
    t_start = training.cpu_s()
    work = Path(a.work or os.environ.get("SIGNOFF_DIR") or
                ROOT / "build" / "logic" / f"rtl_bench_{os.getpid()}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    params = lane_model.load(a.params)
    print(f"lane model: {a.params} ({params.get('generator', 'no generator field')})", flush=True)
    phase, eye = best_phase(params)
    print(f"PHASE {phase} from the model's pattern eye ({eye * 1e3:.1f} mV)", flush=True)
    ss_phase, ss_eye = best_phase(lane_model.load(SS_CASES["m40"]))
    print(f"ss at -40 C: PHASE {ss_phase} from the model's pattern eye ({ss_eye * 1e3:.1f} mV)", flush=True)
    settings = dict(params=str(Path(a.params).resolve()), phase=phase, votes=16, seed=1,
                    ss_cold=str(SS_CASES["m40"]), ss_hot=str(SS_CASES["105"]), ss_phase=ss_phase)
    names = a.only or list(SCENARIOS)
    build = work / "build"
    try:
        runner = training.build(build)
    except Exception as e:          # every scenario then counts as one that did not end
        results = [dict(scenario=n, completed=False, checks=[], error=f"build: {e}", cpu_s=None)
                   for n in names]
    else:
        # reset_known starts at power-up: first in the first process (it is also the first
        # scenario of lane_loop.py, whose order the simulator keeps)
        order = sorted(names, key=lambda n: n != "reset_known")
        processes = [order[i::a.jobs] for i in range(a.jobs) if order[i::a.jobs]]
        jobs = [(i, p, work, runner, build, settings) for i, p in enumerate(processes)]
        with ProcessPoolExecutor(max_workers=a.jobs) as pool:
            done = list(pool.map(run_process, jobs))
        by_name = {r["scenario"]: r for rs, _ in done for r in rs}
        results = [by_name[n] for n in names]
        for (rs, cpu), p in zip(done, processes):
            print(f"process of {len(p)} scenarios: {cpu:.1f} CPU s ({cpu - sum(r['cpu_s'] or 0 for r in rs):.1f} "
                  f"beside the scenarios: the simulator's and Python's start)", flush=True)
    failures = 0
    scenarios = 0
    for r in results:
        bad = [c for c in r["checks"] if not c["ok"]]
        if r.get("completed"):
            scenarios += 1
            failures += len(bad)
            verdict = "pass" if not bad else f"FAIL ({len(bad)} of {len(r['checks'])} checks)"
        else:
            failures += 1
            verdict = f"FAIL (did not end: {r.get('error')})"
        cpu = "?" if r["cpu_s"] is None else f"{r['cpu_s']:.1f}"
        print(f"scenario {r['scenario']}: {verdict}, {len(r['checks'])} checks, {cpu} CPU s", flush=True)
        for c in bad:
            print(f"  failed: {c['name']}: {c['detail']}", flush=True)
    (work / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    bring = next((r for r in results if r["scenario"] == "bringup" and r.get("completed")), None)
    if bring is not None:
        print(f"bringup_word_clocks = {bring['figures']['word_clocks']}")
    shown = next((r for r in results if r["scenario"] == PLOTTED and r.get("completed")), None)
    if shown is None:
        # a scenario that did not end is already counted above
        print(f"note: no training trace plot: the {PLOTTED} scenario did not run to its end", flush=True)
    else:
        drift = shown["figures"].get("drift_start_word")
        plot_trace(shown["trace"], params, work / "training_trace.png", drift)
        if a.plots:
            plot_trace(shown["trace"], params, ROOT / "doc" / "plots" / "training_trace.png", drift)
    print(f"failures = {failures}")
    print(f"scenarios = {scenarios}")
    print(f"cpu_s = {training.cpu_s() - t_start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
