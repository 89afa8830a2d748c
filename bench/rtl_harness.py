"""Feed the lane's 13 SR outputs to the logic (rx_datapath under Verilator).

The analog waveforms become timed events: every crossing of vdd/2 by an SR
output, and the ideal bench clock edges (ph0..ph3 at PHASE*25 ps, clk_w
rising with every other ph0). rtl/tb/lane_harness.cpp applies them in time
order and writes one line a clk_w edge: time, rx_valid, rx_word and the
checker's counters. The harness, built into the run's own folder (DR-24),
is run at every word-alignment slip.
"""
import subprocess
from pathlib import Path

import numpy as np

from bench import prbs

ROOT = Path(__file__).resolve().parents[1]


def build(folder):
    """Build the harness into the run's own folder (DR-24); returns its path."""
    folder = Path(folder).resolve()
    subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "harness", f"BUILD={folder}"], check=True,
                   stdout=subprocess.DEVNULL)
    harness = folder / "lane_harness"
    if not harness.is_file():
        raise RuntimeError(f"{harness} was not built")
    return harness


def digital_edges(t, v, vdd):
    """(initial value, [(time, new value), ...]) of v against vdd/2, crossings interpolated."""
    b = (v > vdd / 2).astype(int)
    idx = np.nonzero(np.diff(b))[0]
    edges = []
    for i in idx:
        t_x = t[i] + (vdd / 2 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        edges.append((float(t_x), int(b[i + 1])))
    return int(b[0]), edges


def clock_edges(t_end, t_start, ui, phase_step, phase):
    """Edges of ph0..ph3 and clk_w: list of (time, signal, value)."""
    tq = 4 * ui
    ev = []
    k = 0
    while True:
        base = t_start + phase * phase_step + k * tq
        if base > t_end:
            break
        for p in range(4):
            ev.append((base + p * ui, f"ph{p}", 1))
            ev.append((base + p * ui + tq / 2, f"ph{p}", 0))
        if k % 2 == 0:
            ev.append((base, "clk_w", 1))
            ev.append((base + tq, "clk_w", 0))
        k += 1
    return ev


def stimulus(t, srs, vdd, t_start, ui, phase_step, phase):
    state = {f"ph{p}": 0 for p in range(4)}
    state["clk_w"] = 0
    events = clock_edges(t[-1], t_start, ui, phase_step, phase)
    for i, v in enumerate(srs):
        init, edges = digital_edges(t, v, vdd)
        state[f"sr{i}"] = init
        events += [(te, f"sr{i}", val) for te, val in edges]
    events.sort(key=lambda e: (round(e[0] * 1e15), e[1]))

    def line(tp):
        ph = "".join(str(state[f"ph{p}"]) for p in (3, 2, 1, 0))
        sr = "".join(str(state[f"sr{i}"]) for i in range(12, -1, -1))
        return f"{tp:.3f} {ph} {state['clk_w']} {sr}"

    lines = [line(0.0)]
    i = 0
    while i < len(events):
        tp = round(events[i][0] * 1e15) / 1e3            # ps, 3 decimals
        while i < len(events) and round(events[i][0] * 1e15) / 1e3 == tp:
            state[events[i][1]] = events[i][2]
            i += 1
        lines.append(line(tp))
    return "\n".join(lines) + "\n"


def read_output(path):
    rows = []
    for ln in Path(path).read_text().splitlines():
        if not ln.strip() or ln.startswith("#"):
            continue
        f = ln.split()
        if len(f) < 5:
            raise RuntimeError(f"{path}: unparsed line '{ln}'")
        rows.append((float(f[0]) * 1e-12, int(f[1]), int(f[2], 16), int(f[3]), int(f[4])))
    if not rows:
        raise RuntimeError(f"{path}: the harness wrote no word")
    return rows


def word_symbols(word):
    """Levels of the 8 symbols of a word, oldest first (rx_word[1:0])."""
    return [prbs.LEVEL_OF_GRAY[(word >> (2 * k)) & 3] for k in range(8)]


def run(work, t, srs, vdd, phase, pattern, t_clk0, ui, phase_step, t_pad, out):
    """Run the harness at every slip. t_pad(n): time symbol n reaches the pad.
    Checked and errored symbols are printed at the worst slip (least checked,
    most errors); latency at the worst slip."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    harness = build(work / "build")
    stim = work / "stimulus.txt"
    stim.write_text(stimulus(t, srs, vdd, t_clk0, ui, phase_step, phase))
    period = prbs.prbs7q_symbols(127 + 8)
    index = {tuple(period[n:n + 8]): n for n in range(127)}
    results = {}
    for slip in range(8):
        o = work / f"words_slip{slip}.txt"
        subprocess.run([str(harness), str(stim), str(o), "--slip", str(slip)], check=True)
        rows = read_output(o)
        worst = None
        for tw, valid, word, checked, errors in rows:
            if not valid:
                continue
            n0 = index.get(tuple(word_symbols(word)))
            if n0 is None:
                continue                 # an errored word: counted by the checker, no latency
            # the transmitted index n = n0 (mod 127) whose pad time lies within a period before tw
            n = n0 + 127 * int(np.floor(((tw - t_pad(0)) / ui - n0) / 127))
            lat = tw - t_pad(n)
            worst = lat if worst is None else max(worst, lat)
        results[slip] = (rows[-1][3], rows[-1][4], worst)
    for slip, (checked, errors, lat) in results.items():
        out(f"symbols_checked_slip{slip}", checked)
        out(f"symbol_errors_slip{slip}", errors)
    out("symbols_checked", min(r[0] for r in results.values()))
    out("symbol_errors", max(r[1] for r in results.values()))
    lats = {s: r[2] for s, r in results.items() if r[2] is not None}
    if len(lats) != len(results):
        missing = sorted(set(results) - set(lats))
        raise RuntimeError(f"no valid word matched the pattern at slip(s) {missing}: latency unmeasured")
    worst_slip = max(lats, key=lats.get)
    out("latency_ns", lats[worst_slip] * 1e9)
    out("latency_worst_slip", worst_slip)
    return results
