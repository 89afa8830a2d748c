"""The lane benches of lilpamrx: `blocks` and `lane` (the architecture, section 4).

    python3 bench/lane.py blocks [--params PATH] [--plots]   # under `signoff sim|run`
    python3 bench/lane.py lane [--phase-offset N]

`lane` repeats `blocks` (benches share nothing), then runs the whole
transistor lane at the corner's temperature with the trained codes, the 13 SR
outputs into the logic's data path under Verilator. --phase-offset N keeps the
trained codes and moves PHASE by N codes (25 ps each) for the transient and
its analysis (the margin scan, outside CI). BLOCKS_POOL=N runs N decks of
`blocks` at a time (default 4); BLOCKS_SPLICE_CHECK=1 also runs the 25 C pulse
clocked over all 80 UI and prints the splice's error against it (once, outside CI).
"""
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

# one BLAS thread: idle BLAS threads spin and bill their cores to this bench
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import plots, rtl_harness  # noqa: E402
from bench.blocks import PATTERN, blocks, lane_stream  # noqa: E402
from bench.decks_lane import (CLK_EDGE, FIRST_SAMPLED, LANE_TMAX, N_CHECKED, N_PREAMBLE, PHASE_STEP,  # noqa: E402
                              SRC_AMP, STREAM_START, T_LANE_CLK0, T_SRC, TQ, UI, BenchError, Lane, clock_start,
                              symbol_pwl)
from bench.ngspice import SimError, read_wrdata  # noqa: E402
from model import link, measure  # noqa: E402

BIT_RATE = 2.5e9


def die(msg, out=None):
    if out is not None:
        cpu_s(out)                 # the cost so far, also of a run that stops
    print(f"lane.py: error: {msg}", file=sys.stderr)
    sys.exit(1)


def lane_transient(lane, blk, offset=0):
    pattern = lane_stream()
    n_sym = len(pattern)
    t_end = T_SRC + n_sym * UI + 2e-9
    instants = [r[0] for r in sampled_rows(blk, t_end, n_sym, offset)]
    body = "\n".join([lane.lane_instance(blk["codes"], trims=blk["trims"]),
                      lane.source(symbol_pwl(link.LEVELS[np.asarray(pattern)], amp=SRC_AMP)),
                      lane.clocks(blk["phase"] + offset, t0=T_LANE_CLK0), lane.breakpoints(instants)])
    srs = " ".join(f"v(sr{i})" for i in range(13))
    ctl = f"""save v(xl.ainp) v(xl.ainn) {srs} i(vdd)
tran {LANE_TMAX:.3e} {t_end:.5e} 0 {LANE_TMAX:.3e}
let vs = v(xl.ainp) - v(xl.ainn)
let idd = -i(vdd)
wrdata lane.txt vs idd {srs}
let done = 1
print done"""
    print(f"lane: the whole transistor lane, {n_sym} symbols of PRBS7Q, {t_end * 1e9:.0f} ns", flush=True)
    figs = lane.run("lane", "whole lane, PRBS7Q", body, ctl, progress=transient_progress(t_end))
    if figs.get("done") != 1:
        raise BenchError("lane transient did not finish")
    t, cols = read_wrdata(lane.work / "lane" / "lane.txt")
    if len(cols) != 15 or t[-1] < t_end * 0.999:
        raise BenchError("lane transient: output columns or time span short")
    return pattern, t, cols


def transient_progress(t_end, every=20):
    """A progress function that prints the simulated time each `every` UI."""
    shown = [0]

    def show(t):
        if t >= (shown[0] + 1) * every * UI:
            shown[0] = int(t / (every * UI))
            print(f"lane: transient at {t / UI:.0f} of {t_end / UI:.0f} UI ({t * 1e9:.1f} ns)", flush=True)
    return show


def sample_plan(blk, t_end, n_sym, offset=0):
    """Sampling instants of the four phases (one clock schedule) and the
    symbol each decides (symbols 0 .. n_sym-1; n_sym None: every instant),
    PHASE moved by `offset` codes from the trained one."""
    m = blk["model"]
    phase = blk["phase"] + offset
    # main cursor of symbol 0 on its pulse axis: the trained one's, moved with the clocks
    t_main = m.instant(blk["phase"]) + offset * PHASE_STEP
    rows = []
    k = 0
    while clock_start(phase, 0, T_LANE_CLK0) + k * TQ < t_end:
        for p in range(4):
            ts = clock_start(phase, p, T_LANE_CLK0) + k * TQ + m.d_sample
            n = int(round((ts - T_SRC - t_main) / UI))
            if ts < t_end and (n_sym is None or 0 <= n < n_sym):
                rows.append((ts, n, p))
        k += 1
    return rows


def sampled_rows(blk, t_end, n_sym, offset=0):
    """The instants of the transistor eye, by symbol."""
    rows = [r for r in sample_plan(blk, t_end, n_sym, offset) if r[1] >= FIRST_SAMPLED]
    return sorted(rows, key=lambda r: r[1])


def check_on_points(t, ts, tol=1e-15):
    """Each sampling instant must be a computed time point (its breakpoint)."""
    j = np.clip(np.searchsorted(t, ts), 1, len(t) - 1)
    off = np.minimum(np.abs(t[j] - ts), np.abs(t[j - 1] - ts))
    if off.max() > tol:
        raise BenchError(f"sampling instant {ts[np.argmax(off)] * 1e9:.6f} ns lies {off.max() * 1e12:.3f} ps "
                         "from the nearest time point: its breakpoint was missed")


def analyse(lane, blk, pattern, t, cols, out, offset=0):
    vs, idd, srs = cols[0], cols[1], cols[2:]
    rows = sampled_rows(blk, t[-1], len(pattern), offset)
    ns = np.array([r[1] for r in rows])
    if len(ns) < 127 or np.any(np.diff(ns) != 1):
        raise BenchError("sampled symbols are not one consecutive run of at least 127")
    ts = np.array([r[0] for r in rows])
    check_on_points(t, ts)
    sym = np.asarray(pattern)[ns]
    v = np.interp(ts, t, vs)
    # samples kept for comparing decks
    np.savetxt(lane.work / "samples.txt", np.column_stack([ns, [r[2] for r in rows], ts, v]),
               fmt=["%d", "%d", "%.12e", "%.9f"], header="symbol phase t_s v_V")
    heights = link.eye_heights(v, sym)
    out("eye_height_min_mv", min(heights) * 1e3)
    for j, h in enumerate(heights):
        out(f"eye_{j}_mv", h * 1e3)
    # 50 ps either side: the firing phase's kickback sits on the node at the instant
    for name, dt in (("early", -50e-12), ("late", 50e-12)):
        out(f"eye_height_min_{name}50_mv", min(link.eye_heights(np.interp(ts + dt, t, vs), sym)) * 1e3)
    levels, cur = measure.level_fit(v, sym)
    raw = measure.raw_means(v, sym)
    for j in range(4):
        out(f"lane_level_{j}_mv", levels[j] * 1e3)
        out(f"lane_level_raw_{j}_mv", raw[j] * 1e3)
    out("level_ratio", measure.level_ratio(levels))
    out("level_ratio_raw", measure.level_ratio(raw))
    out("lane_l3_mv", levels[3] * 1e3)
    th = blk["thresholds"]
    # scan a whole UI either side: an equalised middle eye can outlast +-0.5 UI about an off-centre instant
    out("mid_eye_width_ui", measure.eye_width(t, vs, ts, sym, th[4], upper={2, 3}, span=UI) / UI)
    plots.eye(lane.work / "eye.png", lane.corner, UI, t, vs, ts, sym, (th[0], th[4], th[8]))
    p_avg = measure.average_power(t, idd, lane.vdd, T_SRC + N_PREAMBLE * UI, T_SRC + (N_PREAMBLE + N_CHECKED) * UI)
    out("power_mw", p_avg * 1e3)
    out("energy_pj_per_bit", measure.energy_per_bit(p_avg, BIT_RATE) * 1e12)
    m = blk["model"]
    ks, c = link.cursors(m.t, m.p, UI, m.instant(blk["phase"]) + offset * PHASE_STEP)
    model = min(blk["model_eye"]["heights"])
    if offset:                                   # the model's pattern eye at the same instant
        model = min(link.eye_heights(link.pattern_levels(ks, c, PATTERN, m.f), PATTERN))
    trans = min(heights)
    out("model_error_pct", abs(model - trans) / abs(trans) * 100 if trans > 0 else 1e3)
    # the eye at each phase's trained thresholds (DR-35), transistors and model
    phases = np.array([r[2] for r in rows])
    triples = [(th[p], th[4 + p], th[8 + p]) for p in range(4)]
    eyes = measure.threshold_eyes(v, sym, phases, triples)
    for p in range(4):
        out(f"threshold_eye_ph{p}_mv", min(eyes[p]) * 1e3)
        for j in range(3):
            out(f"threshold_eye_ph{p}_{j}_mv", eyes[p][j] * 1e3)
    v_model = link.stream_levels(ks, c, pattern, m.f)[ns]
    eyes_model = measure.threshold_eyes(v_model, sym, phases, triples)
    for p in range(4):
        out(f"threshold_eye_model_ph{p}_mv", min(eyes_model[p]) * 1e3)
    trans = min(min(e) for e in eyes)
    model = min(min(e) for e in eyes_model)
    out("threshold_eye_min_mv", trans * 1e3)
    out("threshold_eye_model_mv", model * 1e3)
    out("threshold_eye_model_error_pct", abs(model - trans) / abs(trans) * 100 if trans > 0 else 1e3)
    # analog part of the latency: pad time of a symbol to the SR edge of its decision
    all_rows = sample_plan(blk, t[-1], None, offset)   # every instant: an edge belongs to the last one before it
    pad = lambda n: T_SRC + n * UI + blk["t_pad"]
    worst = 0.0
    for p in range(4):
        mine = [r for r in all_rows if r[2] == p]
        st, pt = [r[0] for r in mine], [pad(r[1]) for r in mine]
        counted = [FIRST_SAMPLED <= r[1] < len(pattern) for r in mine]
        for i in (p, 4 + p, 8 + p):
            edges = [te for te, _ in rtl_harness.digital_edges(t, srs[i], lane.vdd)[1]]
            if edges:
                worst = max(worst, measure.analog_delay(edges, st, pt, counted))
    if worst <= 0:
        raise BenchError("no SR output edge: analog latency unmeasured")
    out("latency_analog_ns", worst * 1e9)
    return srs


def main():
    ap = argparse.ArgumentParser(description="lilpamrx lane benches")
    ap.add_argument("bench", choices=["blocks", "lane"])
    ap.add_argument("--work", default=None, help="run folder (default $SIGNOFF_DIR or build/model/BENCH)")
    ap.add_argument("--params", default=os.environ.get("LANE_PARAMS_OUT"),
                    help="also write the lane model's parameters here (or $LANE_PARAMS_OUT)")
    ap.add_argument("--plots", action="store_true", help="also write the bathtub into doc/plots/")
    ap.add_argument("--phase-offset", type=int, default=0, metavar="N",
                    help="lane: the transient and its analysis at the trained PHASE + N (25 ps a code)")
    a = ap.parse_args()
    work = Path(a.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / a.bench)

    def out(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        lane = Lane(work)
        print(f"note: corner {lane.corner}, {lane.vdd} V, {lane.temp:g} C; transistor cells", flush=True)
        blk = blocks(lane, out, a.params, a.plots)
        if a.bench == "lane":
            cpu_s(lambda k, v: out(f"blocks_{k}", v))      # the cost of the repeated `blocks`
            phase = blk["phase"] + a.phase_offset
            if a.phase_offset:
                out("phase_offset", a.phase_offset)
                out("phase_lane", phase)
                if not 0 <= phase <= 31:
                    # beyond PHASE's 5 bits the bench's clocks still move by 25 ps a code
                    print(f"note: PHASE {phase} is outside 0..31: the bench clocks moved by "
                          f"{a.phase_offset * PHASE_STEP * 1e12:.0f} ps, no register value", flush=True)
            pattern, t, cols = lane_transient(lane, blk, a.phase_offset)
            print("lane: measuring the eyes, levels, power and latency", flush=True)
            srs = analyse(lane, blk, pattern, t, cols, out, a.phase_offset)
            print("lane: the logic's data path on the 13 SR outputs", flush=True)
            # untrained: the data path's counts stand under other names (DR-7)
            rtl_out = out if blk["trained"] else (lambda k, v: out(f"fallback_{k}", v))
            rtl_harness.run(lane.work / "rtl", t, srs, lane.vdd, phase, pattern,
                            clock_start(0, 0, T_LANE_CLK0) + CLK_EDGE / 2, UI, PHASE_STEP,
                            lambda n: T_SRC + (n - STREAM_START) * UI + blk["t_pad"], rtl_out)
            if not blk["trained"]:
                print("note: training did not reach RUN with cause 0: no symbol is counted as "
                      "checked (DR-7); the transient ran on the midpoint fallback codes", flush=True)
                out("symbols_checked", 0)
                out("symbol_errors", N_CHECKED)
    except (BenchError, SimError, RuntimeError, ValueError) as e:
        die(str(e), out)
    except subprocess.CalledProcessError as e:
        die(f"{e.cmd[0]} failed with exit {e.returncode}", out)
    cpu_s(out)


def cpu_s(out):
    cpu = [resource.getrusage(w) for w in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    out("cpu_s", sum(r.ru_utime + r.ru_stime for r in cpu))


if __name__ == "__main__":
    main()
