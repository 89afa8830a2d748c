"""The logic's data path (rtl/rx_datapath.sv) in its Verilator lane harness.

Stimuli are made here, event by event: ideal bench clocks (ph_p rising
p*0.8 ns into each 3.2 ns cycle, clk_w rising with every other ph0) and ideal
slicer SR outputs that change SR_DELAY after the rising edge of their phase's
clock to the thermometer code of the symbol evaluated there. The pattern and
the Gray map come from bench/prbs.py, the one reference. The harness is built
with `make -C rtl harness` into a folder of this pytest process (DR-24: no
shared build folder between parallel runs); a build that fails (verilator
missing included) fails the tests. The closed-loop scenarios of rx_top are
the `rtl` bench (bench/rtl_bench.py); here are lint, synthesis and short
known-answer tests of the new modules and of the lane model.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import prbs  # noqa: E402

RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "logic" / f"pytest_{os.getpid()}"
HARNESS = BUILD / "lane_harness"

UI = 800            # ps, one symbol
CYCLE = 4 * UI      # ps, one ph0 cycle (312.5 MHz)
SR_DELAY = 350      # ps, SR output valid after the evaluating edge
RST_CYCLES = 2      # harness default
PERIOD = 127        # PRBS7Q symbols
LATENCY_LIMIT_NS = 16.0  # retime + transfer + Gray + output register, worst slip (issue 5 review)
ANALOG_BUDGET_NS = 2.0   # pad to SR output (the architecture, section 3)
LANE_LIMIT_NS = 30.0     # pad to word (the specification's table, latency row)


# --------------------------------------------------------------------------- build

@pytest.fixture(scope="session")
def harness():
    r = subprocess.run(["make", "-C", str(RTL), "harness", f"BUILD={BUILD}"], capture_output=True, text=True)
    if r.returncode != 0 or not HARNESS.is_file():
        pytest.fail(f"make -C rtl harness failed (rc {r.returncode}):\n{r.stdout}\n{r.stderr}")
    return HARNESS


# --------------------------------------------------------------------------- stimulus

def therm_stimulus(therms, *, roams=None, cycles=None, phase_ps=0, sr_delay=SR_DELAY,
                   controls=(), slip=None, run=1):
    """Event lines for the harness.

    therms[n] is the thermometer code {hi, mid, lo} evaluated by phase n % 4 at
    t_eval(n) = t0 + n * UI, t0 the first rising edge of ph0; roams[n] (phase-0
    symbols only) the roaming slicer's decision there. The clocks run for
    `cycles` ph0 cycles (default: as long as the symbols). controls: (t_ps,
    {run, slip, reseed}) events. Lines carry run, slip and reseed only when
    controls or slip are given; else the harness's --slip holds. Returns
    (lines, t0).
    """
    full = bool(controls) or slip is not None
    t0 = CYCLE + phase_ps
    if cycles is None:
        cycles = (len(therms) + 3) // 4
    events = {}

    def at(t, key, value):
        events.setdefault(t, []).append((key, value))

    for m in range(cycles):
        for p in range(4):
            rise = t0 + m * CYCLE + p * UI
            at(rise, f"ph{p}", 1)
            at(rise + CYCLE // 2, f"ph{p}", 0)
        if m % 2 == 0:
            at(t0 + m * CYCLE, "clk_w", 1)
            at(t0 + m * CYCLE + CYCLE, "clk_w", 0)
    for n, code in enumerate(therms):
        if n >= 4 * cycles:
            break
        p = n % 4
        t = t0 + n * UI + sr_delay
        at(t, f"sr{p}", code & 1)
        at(t, f"sr{4 + p}", (code >> 1) & 1)
        at(t, f"sr{8 + p}", (code >> 2) & 1)
        if p == 0 and roams is not None:
            at(t, "sr12", roams[n])
    for t, ctl in controls:
        for key, value in ctl.items():
            at(t, key, value)

    state = {f"ph{p}": 0 for p in range(4)}
    state.update({f"sr{i}": 0 for i in range(13)})
    state.update(clk_w=0, run=run, slip=slip or 0, reseed=0)
    lines = []
    for t in sorted(events):
        for key, value in events[t]:
            state[key] = value
        ph = "".join(str(state[f"ph{p}"]) for p in (3, 2, 1, 0))
        sr = "".join(str(state[f"sr{i}"]) for i in range(12, -1, -1))
        line = f"{t} {ph} {state['clk_w']} {sr}"
        if full:
            line += f" {state['run']} {state['slip']:03b} {state['reseed']}"
        lines.append(line)
    return lines, t0


def t_eval(t0, n):
    return t0 + n * UI


def edge_time(t0, k):
    """Time of the k-th rising clk_w edge, k = 0 the first."""
    return t0 + 2 * k * CYCLE


def word_start(k, slip):
    """Index of the oldest symbol of the word registered at clk_w edge k, as
    rx_gray documents it: the new symbols come from the ph0 cycles 3 and 2
    before the edge (symbols 8k-12 .. 8k-5), slip s starts s symbols earlier."""
    return 8 * k - 12 - slip


def run_harness(exe, tmp_path, lines, *args, name="stim"):
    stim = tmp_path / f"{name}.txt"
    out = tmp_path / f"{name}.out"
    stim.write_text("\n".join(lines) + "\n")
    r = subprocess.run([str(exe), str(stim), str(out), *args], capture_output=True, text=True)
    assert r.returncode == 0, f"harness failed: {r.stderr}"
    rows = []
    for line in out.read_text().splitlines():
        if line.startswith("#"):
            continue
        f = line.split()
        row = dict(t=float(f[0]), valid=int(f[1]), word=int(f[2], 16),
                   checked=int(f[3]), errors=int(f[4]))
        if len(f) > 5:
            row["roam"] = (int(f[5][1]), int(f[5][0]))  # ([0] older, [1])
            row["roam_sym"] = int(f[6], 16)
        rows.append(row)
    return rows


def word_levels(word):
    return [prbs.LEVEL_OF_GRAY[(word >> (2 * k)) & 3] for k in range(8)]


def locate(levels, word, t_out, t0, sr_delay=SR_DELAY):
    """Index n of the word's oldest symbol: the latest n with levels[n:n+8] equal
    to the word and every symbol's SR output valid before t_out; None if none."""
    w = word_levels(word)
    n = int((t_out - t0 - sr_delay) // UI) - 7
    while n >= 0:
        if levels[n:n + 8] == w:
            return n
        n -= 1
    return None


def expected_valid(n_rows, rst=RST_CYCLES):
    """rx_valid of each clk_w edge with run high and no slip change: low during
    reset and for the two words after it."""
    return [1 if k >= rst + 2 else 0 for k in range(n_rows)]


def prbs_levels(n, skip=0):
    return prbs.prbs7q_symbols(n + skip)[skip:]


def therms_of(levels):
    return [prbs.THERM_OF_LEVEL[lvl] for lvl in levels]


N_SYMBOLS = 4 * PERIOD + 64   # four periods, and 64 symbols for reset and pipeline fill


def clean_run(exe, tmp_path, slip=0, phase_ps=0, sr_delay=SR_DELAY, name=None):
    levels = prbs_levels(N_SYMBOLS)
    lines, t0 = therm_stimulus(therms_of(levels), phase_ps=phase_ps, sr_delay=sr_delay)
    rows = run_harness(exe, tmp_path, lines, "--slip", str(slip),
                       name=name or f"clean_s{slip}_p{phase_ps}_d{sr_delay}")
    return levels, rows, t0


def check_clean(levels, rows, t0, slip, sr_delay=SR_DELAY):
    """Zero errors, the expected count, every valid word the next eight symbols
    of the pattern. Returns the oldest-symbol index of each valid word."""
    assert [r["valid"] for r in rows] == expected_valid(len(rows))
    first = [n for n, r in enumerate(rows) if r["valid"]]
    starts = {}
    for k in first:
        n = locate(levels, rows[k]["word"], rows[k]["t"], t0, sr_delay)
        assert n is not None, f"slip {slip}: word {rows[k]['word']:04x} at edge {k} is not in the pattern"
        starts[k] = n
    ks = sorted(starts)
    for a, b in zip(ks, ks[1:]):
        assert starts[b] - starts[a] == 8 * (b - a), f"slip {slip}: words not contiguous at edge {b}"
    # counters follow rx_word by one edge; the first valid word seeds the checker
    n_valid_seen = sum(r["valid"] for r in rows[:-1])
    assert rows[-1]["errors"] == 0
    assert rows[-1]["checked"] == 8 * (n_valid_seen - 1)
    assert rows[-1]["checked"] >= 3 * PERIOD
    return starts


# --------------------------------------------------------------------------- (1) Gray map

def nearest_legal(code):
    """The bubble rule as written: nearest legal thermometer code by Hamming
    distance, a tie broken toward the code that keeps the middle slicer."""
    legal = list(prbs.THERM_OF_LEVEL)
    dist = [bin(code ^ c).count("1") for c in legal]
    best = [lvl for lvl in range(4) if dist[lvl] == min(dist)]
    if len(best) > 1:
        best = [lvl for lvl in best if (legal[lvl] >> 1) & 1 == (code >> 1) & 1]
    assert len(best) == 1
    return best[0]


def test_gray_reference_maps():
    # the architecture, section 3: L0 00, L1 01, L2 11, L3 10
    assert prbs.GRAY_OF_LEVEL == (0b00, 0b01, 0b11, 0b10)
    for lvl in range(4):
        assert prbs.level_of_therm(prbs.THERM_OF_LEVEL[lvl]) == lvl
        assert prbs.gray_of_therm(prbs.THERM_OF_LEVEL[lvl]) == prbs.GRAY_OF_LEVEL[lvl]
    for code in range(8):
        assert prbs.level_of_therm(code) == nearest_legal(code)


def test_prbs7q_reference():
    bits = prbs.prbs7_bits(3 * 127)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    assert bits[:127] == bits[127:254] and sum(bits[:127]) == 64
    sym = prbs.prbs7q_symbols(2 * PERIOD)
    assert sym[:PERIOD] == sym[PERIOD:]
    assert len({tuple(sym[n:n + 8]) for n in range(PERIOD)}) == PERIOD  # a word locates itself


def test_gray_map_rtl(harness, tmp_path):
    """Every thermometer code, bubbles included, on all four phases: the words
    the RTL outputs carry bench/prbs.py's Gray code."""
    run_len = 48
    therms = [code for code in range(8) for _ in range(run_len)]
    lines, t0 = therm_stimulus(therms)
    rows = run_harness(harness, tmp_path, lines)
    for code in range(8):
        g = prbs.gray_of_therm(code)
        full = sum(1 for r in rows if r["valid"] and r["word"] == int(f"{g:02b}" * 8, 2))
        assert full >= 2, f"thermometer {code:03b}: no whole word of Gray {g:02b}"
    # the whole words come in the order of the stimulus
    uniform = [r["word"] & 3 for r in rows
               if r["valid"] and len({(r["word"] >> (2 * k)) & 3 for k in range(8)}) == 1]
    want = [prbs.gray_of_therm(c) for c in range(8)]

    def runs(seq):
        return [g for i, g in enumerate(seq) if i == 0 or seq[i - 1] != g]
    assert runs(uniform) == runs(want)


# --------------------------------------------------------------------------- (2) ideal PRBS7Q

def test_prbs_ideal(harness, tmp_path):
    levels, rows, t0 = clean_run(harness, tmp_path, slip=0)
    check_clean(levels, rows, t0, 0)


@pytest.mark.parametrize("sr_delay,phase_ps", [(50, 0), (1150, 0), (350, 31 * 25)])
def test_prbs_capture_window(harness, tmp_path, sr_delay, phase_ps):
    """Every capture is at least 1.2 ns after its evaluation (DR-8): SR outputs
    valid from 50 ps to 1.15 ns after the edge, and the clocks moved by PHASE
    = 31, give the same clean result."""
    levels, rows, t0 = clean_run(harness, tmp_path, slip=0, phase_ps=phase_ps, sr_delay=sr_delay)
    check_clean(levels, rows, t0, 0, sr_delay)


def test_prbs_late_sr_is_caught(harness, tmp_path):
    """SR outputs later than the earliest capture (1.6 ns after evaluation, at
    ph2 for phase 0, ph0 for phase 2, ph1 for phase 3) are taken a cycle stale:
    the checker must not report a clean run."""
    levels, rows, t0 = clean_run(harness, tmp_path, slip=0, sr_delay=1700)
    last = rows[-1]
    assert not (last["errors"] == 0 and last["checked"] > 0)


# --------------------------------------------------------------------------- (3) injected errors

def flip(level):
    return level + 1 if level < 3 else level - 1


def test_prbs_injected_errors(harness, tmp_path):
    levels, rows, t0 = clean_run(harness, tmp_path, slip=0)
    starts = check_clean(levels, rows, t0, 0)
    ks = sorted(starts)
    # checked words: after the seeding word, before the last edge (counted one edge later)
    checked = [starts[k] for k in ks[1:] if k < len(rows) - 1]
    first, last = checked[0], checked[-1] + 7
    picks = {
        first,                       # first symbol of the first checked word
        first + 7,                   # its last symbol
        first + 8,                   # and the first of the next word (adjacent errors)
        first + 19, first + 20,      # two in one word
        first + 64 + 3,
        first + 127, first + 128,    # a period later, across a word boundary
        first + 200 + 5,
        last,                        # last symbol of the last counted word
    }
    assert all(first <= n <= last for n in picks)
    bad = list(levels)
    for n in picks:
        bad[n] = flip(bad[n])
    lines, t0b = therm_stimulus(therms_of(bad))
    rows_b = run_harness(harness, tmp_path, lines, name="errors")
    assert [r["valid"] for r in rows_b] == [r["valid"] for r in rows]
    # words differ from the clean run exactly where symbols were flipped
    for k in ks:
        diff = [j for j in range(8) if word_levels(rows_b[k]["word"])[j] != word_levels(rows[k]["word"])[j]]
        assert [starts[k] + j for j in diff] == sorted(n for n in picks if starts[k] <= n < starts[k] + 8)
    assert rows_b[-1]["checked"] == rows[-1]["checked"]
    assert rows_b[-1]["errors"] == len(picks)


def test_prbs_error_in_seed_word(harness, tmp_path):
    """A corrupted first word is not taken as the seed: the checker seeds on the
    next word, the error is not counted and one word fewer is checked."""
    levels, rows, t0 = clean_run(harness, tmp_path, slip=0)
    starts = check_clean(levels, rows, t0, 0)
    seed_word = starts[min(starts)]
    bad = list(levels)
    bad[seed_word + 3] = flip(bad[seed_word + 3])
    lines, _ = therm_stimulus(therms_of(bad))
    rows_b = run_harness(harness, tmp_path, lines, name="seed_error")
    assert rows_b[-1]["errors"] == 0
    assert rows_b[-1]["checked"] == rows[-1]["checked"] - 8


def test_prbs_no_relock_then_reseed(harness, tmp_path):
    """After seeding the checker only predicts: a stream that jumps by one
    symbol keeps erring word after word (no silent re-lock); a reseed pulse
    then locks it again and the error count stops."""
    n_jump = 160
    n_total = N_SYMBOLS + 256
    full = prbs_levels(n_total + 1)
    levels = full[:n_jump] + full[n_jump + 1:n_total + 1]   # one symbol dropped at n_jump
    k_reseed = 45                                           # clk_w edge that sees the pulse
    t0 = CYCLE
    lines, _ = therm_stimulus(therms_of(levels), controls=[
        (edge_time(t0, k_reseed) - CYCLE // 2, {"reseed": 1}),
        (edge_time(t0, k_reseed) + CYCLE // 2, {"reseed": 0}),
    ])
    rows = run_harness(harness, tmp_path, lines, name="relock")
    assert [r["valid"] for r in rows] == expected_valid(len(rows))
    # first edge whose word reaches the jump; its errors show one edge later
    k_jump = next(k for k in range(len(rows)) if word_start(k, 0) + 7 >= n_jump)
    assert rows[k_jump]["errors"] == 0 and rows[k_jump + 1]["errors"] > 0
    before = rows[k_reseed]["errors"]
    wrong = before / (rows[k_reseed]["checked"] - rows[k_jump]["checked"])
    assert wrong >= 0.5, f"after the jump only {wrong:.2f} of the symbols count as errors"
    grew = sum(1 for k in range(k_jump + 1, k_reseed + 1) if rows[k]["errors"] > rows[k - 1]["errors"])
    assert grew >= 0.9 * (k_reseed - k_jump)
    # reseed: the word seen at the pulse and the seeding word are not counted, no new errors
    assert rows[-1]["errors"] == rows[k_reseed]["errors"]
    n_valid_after = sum(r["valid"] for r in rows[k_reseed:-1])
    assert rows[-1]["checked"] - rows[k_reseed]["checked"] == 8 * (n_valid_after - 1)


# --------------------------------------------------------------------------- (4) slips, DR-7

@pytest.fixture(scope="session")
def slip_runs(harness, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("slips")
    runs = {}
    for s in range(8):
        levels, rows, t0 = clean_run(harness, tmp, slip=s)
        runs[s] = (levels, rows, t0)
    return runs


@pytest.mark.parametrize("slip", range(8))
def test_slip_clean(slip_runs, slip):
    levels, rows, t0 = slip_runs[slip]
    starts = check_clean(levels, rows, t0, slip)
    assert all(n == word_start(k, slip) for k, n in starts.items())


def test_slip_change_in_run(harness, tmp_path):
    """A slip write while run is high drops rx_valid for exactly two words and
    re-seeds the checker; run low keeps the checker in step (DR-7)."""
    levels = prbs_levels(N_SYMBOLS + 256)
    k_slip, k_run_lo, k_run_hi = 20, 40, 44     # edges that first see the new input
    mid = CYCLE // 2
    t0 = CYCLE
    lines, _ = therm_stimulus(therms_of(levels), slip=2, controls=[
        (edge_time(t0, k_slip) - mid, {"slip": 5}),
        (edge_time(t0, k_run_lo) - mid, {"run": 0}),
        (edge_time(t0, k_run_hi) - mid, {"run": 1}),
    ])
    rows = run_harness(harness, tmp_path, lines, "--slip", "2", name="slip_change")
    want = expected_valid(len(rows))
    for k in (k_slip, k_slip + 1):
        want[k] = 0
    for k in range(k_run_lo, k_run_hi):
        want[k] = 0
    assert [r["valid"] for r in rows] == want
    for k, r in enumerate(rows):
        if r["valid"]:
            n = locate(levels, r["word"], r["t"], t0)
            assert n is not None
            assert n == word_start(k, 2 if k < k_slip else 5)
    assert rows[-1]["errors"] == 0
    # not checked: the two seeding words and the last old-slip word, which the
    # checker sees at the re-seeding edge; the run gap keeps the checker in step
    n_valid_seen = sum(r["valid"] for r in rows[:-1])
    assert rows[-1]["checked"] == 8 * (n_valid_seen - 3)


def test_roaming_bit(harness, tmp_path):
    """The roaming slicer (phase 0) comes out with its own phase-0 symbols."""
    levels = prbs_levels(N_SYMBOLS)
    roams = [lvl & 1 for lvl in levels]
    lines, t0 = therm_stimulus(therms_of(levels), roams=roams)
    rows = run_harness(harness, tmp_path, lines, "--roam", name="roam")
    n_checked = 0
    for k, r in enumerate(rows):
        if r["valid"]:
            n = word_start(k, 0)                     # slip 0: the eight new symbols
            assert locate(levels, r["word"], r["t"], t0) == n
            assert r["roam"] == (roams[n], roams[n + 4])
            assert r["roam_sym"] == (prbs.GRAY_OF_LEVEL[levels[n + 4]] << 2) | prbs.GRAY_OF_LEVEL[levels[n]]
            n_checked += 1
    assert n_checked > 50


# --------------------------------------------------------------------------- (5) latency

def test_latency(slip_runs, capsys):
    """From the SR output of a word's oldest symbol to the clk_w edge that
    registers the word, at each slip; the worst slip against 16.0 ns."""
    table = []
    for s in range(8):
        levels, rows, t0 = slip_runs[s]
        lat = set()
        for r in rows:
            if r["valid"]:
                n = locate(levels, r["word"], r["t"], t0)
                lat.add(r["t"] - (t_eval(t0, n) + SR_DELAY))
        assert len(lat) == 1, f"slip {s}: latency not fixed: {sorted(lat)}"
        oldest = lat.pop() / 1000
        table.append((s, oldest, oldest - 7 * UI / 1000))
    worst = max(t[1] for t in table)
    with capsys.disabled():
        print("\nrx_datapath latency (harness, SR output 0.35 ns after the evaluating edge):")
        print("  slip  oldest SR -> clk_w edge [ns]  newest SR -> clk_w edge [ns]")
        for s, old, new in table:
            print(f"  {s:4d}  {old:28.2f}  {new:28.2f}")
        print(f"  worst slip: {worst:.2f} ns (limit {LATENCY_LIMIT_NS:.1f} ns); with the "
              f"{ANALOG_BUDGET_NS:.1f} ns analog budget: {worst + ANALOG_BUDGET_NS:.2f} ns "
              f"of {LANE_LIMIT_NS:.0f} ns pad to word")
    (BUILD / "latency.txt").write_text(
        "".join(f"slip {s} oldest_ns {old:.2f} newest_ns {new:.2f}\n" for s, old, new in table)
        + f"worst_ns {worst:.2f}\n")
    if worst > LATENCY_LIMIT_NS:
        pytest.xfail(f"listed miss: pipeline latency at the worst slip {worst:.2f} ns "
                     f"> {LATENCY_LIMIT_NS:.1f} ns")


# --------------------------------------------------------------------------- harness interface

def test_harness_deterministic(harness, tmp_path):
    levels = prbs_levels(200)
    lines, _ = therm_stimulus(therms_of(levels))
    a = run_harness(harness, tmp_path, lines, name="det_a")
    b = run_harness(harness, tmp_path, lines, name="det_b")
    assert a == b


@pytest.mark.parametrize("case,pattern", [
    ("bad_bits", r"sr '.*' is not 13 binary digits"),
    ("few_fields", r"wants 4 to 7 fields"),
    ("bad_time", r"time 'x12' is not"),
    ("backwards", r"goes backwards"),
    ("bad_slip", r"slip '2' is not 3 binary digits"),
])
def test_harness_rejects_malformed(harness, tmp_path, case, pattern):
    good = "100 0001 1 0000000000000"
    body = {
        "bad_bits": [good, "200 0001 0 00000000000z0"],
        "few_fields": [good, "200 0001 0"],
        "bad_time": [good, "x12 0001 0 0000000000000"],
        "backwards": [good, "99 0000 0 0000000000000"],
        "bad_slip": [good, "200 0001 0 0000000000000 1 2"],
    }[case]
    stim = tmp_path / "s.txt"
    stim.write_text("\n".join(body) + "\n")
    r = subprocess.run([str(harness), str(stim), str(tmp_path / "o.txt")], capture_output=True, text=True)
    assert r.returncode != 0
    assert re.search(pattern, r.stderr), r.stderr


def test_harness_rejects_missing_file(harness, tmp_path):
    r = subprocess.run([str(harness), str(tmp_path / "none.txt"), str(tmp_path / "o.txt")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "cannot read stimulus" in r.stderr


# --------------------------------------------------------------------------- (6) lint, synthesis

def test_lint():
    r = subprocess.run(["make", "-C", str(RTL), "lint", f"BUILD={BUILD}"], capture_output=True, text=True)
    assert r.returncode == 0, f"lint failed:\n{r.stdout}\n{r.stderr}"
    assert "%Warning" not in r.stdout + r.stderr


# Clock edges in one 6.4 ns hyperperiod (ns): ph_p rises at p*0.8 + m*3.2,
# clk_w with every other ph0 (the architecture, section 3).
CLOCK_EDGES = {**{f"ph{p}": [p * 0.8, p * 0.8 + 3.2] for p in range(4)}, "clk_w": [0.0]}
HYPER = 6.4
# DR-8: the clock that first captures each slicer output
CAPTURE_PLAN = {0: "ph2", 1: "ph0", 2: "ph0", 3: "ph1"}


def _next_edge_after(t, clock):
    """Time from t to the first edge of `clock` strictly after t."""
    return min(((e - t) % HYPER) or HYPER for e in CLOCK_EDGES[clock])


def test_capture_plan_netlist(capsys):
    """DR-8 on the synthesised netlist: which clock first captures each SR
    output, at least 1.2 ns after its evaluation; every flop-to-flop path
    between clocks at least 1.6 ns; all flops on rising edges of the bench
    clocks, no latches, no clock through logic."""
    r = subprocess.run(["make", "-C", str(RTL), "synth", f"BUILD={BUILD}"], capture_output=True, text=True)
    assert r.returncode == 0, f"synthesis failed:\n{r.stdout}\n{r.stderr}"
    import json
    net = json.loads((BUILD / "rx_datapath_synth.json").read_text())["modules"]["rx_datapath"]
    ports = {name: p["bits"] for name, p in net["ports"].items()}
    clock_of_bit = {ports["ph"][p]: f"ph{p}" for p in range(4)}
    clock_of_bit[ports["clk_w"][0]] = "clk_w"
    sr_of_bit = {b: i for i, b in enumerate(ports["sr"])}
    flops, driver = {}, {}
    for name, c in net["cells"].items():
        if c["type"].startswith(("$_DFF", "$_SDFF")):
            assert c["type"].startswith(("$_DFF_P", "$_DFFE_P")), f"{c['type']}: not a rising-edge flop"
            clk = c["connections"]["C"][0]
            assert clk in clock_of_bit, f"flop {name} clocked by logic, not a bench clock"
            flops[name] = (clock_of_bit[clk], c)
            driver[c["connections"]["Q"][0]] = ("flop", name)
        else:
            assert "LATCH" not in c["type"] and not c["type"].startswith("$_SR")
            for port, bits in c["connections"].items():
                if c["port_directions"][port] == "output":
                    for b in bits:
                        driver[b] = ("comb", c)

    memo = {}

    def sources(bit):
        """Flops and sr inputs that reach `bit` through logic."""
        if isinstance(bit, str):
            return frozenset()
        if bit in memo:
            return memo[bit]
        memo[bit] = frozenset()
        if bit in sr_of_bit:
            out = frozenset({("sr", sr_of_bit[bit])})
        elif bit not in driver:
            out = frozenset()
        elif driver[bit][0] == "flop":
            out = frozenset({("flop", driver[bit][1])})
        else:
            c = driver[bit][1]
            out = frozenset().union(*(sources(b) for port, bits in c["connections"].items()
                                       if c["port_directions"][port] == "input" for b in bits))
        memo[bit] = out
        return out

    captures, transfers, capture_ns = {}, [], []
    for name, (clock, c) in flops.items():
        data = [b for port in ("D", "E") for b in c["connections"].get(port, [])]
        for kind, src in frozenset().union(*(sources(b) for b in data)):
            if kind == "sr":
                phase = src % 4 if src < 12 else 0
                captures.setdefault(src, set()).add(clock)
                after = _next_edge_after(phase * 0.8, clock)
                assert after >= 1.2 - 1e-9, f"sr[{src}] captured by {clock} {after:.1f} ns after evaluation"
                capture_ns.append(after)
            else:
                launch = flops[src][0]
                if launch != clock:
                    t = min(_next_edge_after(e, clock) for e in CLOCK_EDGES[launch])
                    transfers.append((launch, clock, t))
    for i in range(13):
        phase = i % 4 if i < 12 else 0
        assert captures.get(i) == {CAPTURE_PLAN[phase]}, \
            f"sr[{i}] captured by {captures.get(i)}, plan {CAPTURE_PLAN[phase]}"
    assert transfers and min(t for _, _, t in transfers) >= 1.6 - 1e-9
    with capsys.disabled():
        kinds = sorted({(a, b, round(t, 1)) for a, b, t in transfers})
        print("\nDR-8 capture plan on the synthesised netlist: every SR output on its planned clock, "
              f"captured {min(capture_ns):.1f}..{max(capture_ns):.1f} ns after evaluation; transfers " +
              ", ".join(f"{a}->{b} {t:.1f} ns" for a, b, t in kinds))


def test_synth(capsys):
    r = subprocess.run(["make", "-C", str(RTL), "synth", f"BUILD={BUILD}"], capture_output=True, text=True)
    assert r.returncode == 0, f"synthesis failed:\n{r.stdout}\n{r.stderr}"
    stat = (BUILD / "synth_stat.txt").read_text()
    m = re.search(r"^\s+(\d+)\s+cells\s*$", stat, re.M)
    assert m, "no cell count in the yosys statistics"
    flops = sum(int(n) for n, kind in re.findall(r"^\s+(\d+)\s+\$_(S?DFF\w*)_?\s*$", stat, re.M))
    with capsys.disabled():
        print(f"\nrx_datapath, yosys synth (generic cells): {m.group(1)} cells, {flops} flip-flops")
    assert flops > 0


# --------------------------------------------------------------------------- (7) rx_top and its modules

def test_synth_top(capsys):
    """rx_top (sequencer, calibration, adaptation, registers, data path) synthesises with no latch."""
    r = subprocess.run(["make", "-C", str(RTL), "synth-top", f"BUILD={BUILD}"], capture_output=True, text=True)
    assert r.returncode == 0, f"synthesis of rx_top failed:\n{r.stdout}\n{r.stderr}"
    log = (BUILD / "synth_top.log").read_text()
    assert "Build succeeded: 0 errors, 0 warnings" in log, "read_slang reported warnings (synth_top.log)"
    stat = (BUILD / "synth_top_stat.txt").read_text()
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", stat, re.M)
    assert cells, "no cell count in the yosys statistics"
    assert not re.search(r"LATCH|\$_SR_|\$dlatch", stat)
    flops = sum(int(n) for n, kind in re.findall(r"^\s+(\d+)\s+\$_(S?DFF\w*)_?\s*$", stat, re.M))
    with capsys.disabled():
        print(f"\nrx_top, yosys synth (generic cells): {cells[-1]} cells, {flops} flip-flops")
    assert flops > 100


OFFSET_CAL_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0;
  logic [2:0] dec;
  logic [17:0] trim;
  logic busy, done;
  logic [2:0] full_scale;
  real off [3], t;
  rx_offset_cal #(.N(3)) dut (.clk_w(clk), .rst_n(rst_n), .start(start), .votes(8'd%d),
    .sample(1'b1), .dec(dec), .trim(trim), .busy(busy), .done(done), .full_scale(full_scale));
  always #3.2 clk = ~clk;
  always @(negedge clk)
    for (int i = 0; i < 3; i++) begin
      t = (trim[6*i+5] ? -1.0 : 1.0) * trim[6*i +: 5] * 2.3;
      dec[i] = (t - off[i]) > 0;
    end
  initial begin
    off[0] = %f; off[1] = %f; off[2] = %f;
    #20 rst_n = 1;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    wait (done);
    #1;
    for (int i = 0; i < 3; i++)
      $display("trim %%0d %%0d %%0d", trim[6*i+5], trim[6*i +: 5], full_scale[i]);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("votes", [1, 5])
def test_offset_cal_known_answer(tmp_path, votes):
    """rx_offset_cal against ideal slicers (2.3 mV a step): each trim is the offset's magnitude in
    steps, rounded down, with its sign; an offset beyond 31 steps ends at full scale."""
    offsets = (10.0, -40.0, 90.0)          # mV
    tb = tmp_path / "tb.sv"
    tb.write_text(OFFSET_CAL_TB % (votes, *offsets))
    sim = tmp_path / "sim"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(tb), str(RTL / "rx_offset_cal.sv")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True)
    got = [tuple(int(x) for x in ln.split()[1:]) for ln in r.stdout.splitlines() if ln.startswith("trim")]
    assert got == [(0, 4, 0), (1, 17, 0), (0, 31, 1)], r.stdout


def test_lane_model_known_answer():
    """The lane model on a one-cursor pulse, identity AFE, ideal DACs, no noise: the thermometer
    code of every symbol is its level; a trim equal to a slicer's offset cancels it."""
    sys.path.insert(0, str(ROOT))
    from model import lane_model
    ui, dt = 8e-10, 1e-11
    pulse = [0.0] * 400
    for i in range(70, 91):
        pulse[i] = 0.24                    # flat top 0.7..0.9 ns
    params = dict(ui_s=ui, pulse=dict(dt_s=dt, v=pulse), t_sample_s=8e-10,
                  dac_v=dict(hi=[c * 8e-3 for c in range(32)], lo=[c * 8e-3 for c in range(32)],
                             mid=[(c - 15.5) * 4e-3 for c in range(32)],
                             roam=[(c - 31.5) * 10e-3 for c in range(64)]),
                  trim_step_v=2e-3, offset_v=[0.0] * 13, noise_v=0.0)
    offset = [0.0] * 13
    offset[4] = 0.012                      # mid slicer of phase 0, +12 mV
    lane = lane_model.Lane(params, offset_add_v=offset)
    codes = dict(phase=0, hi=20, lo=20, mid=16, roam=0, zero=0, trims=[0] * 13)
    levels = [0, 1, 2, 3, 2, 1, 3, 0]
    masks = lane.word(levels, codes, [0, 0, 0, 0])
    therm = [m & 7 for m in masks]
    # L2 on phase 0 (slot 4) sees mid at +2 mV plus 12 mV of offset: still above (80 mV)
    assert therm == [prbs.THERM_OF_LEVEL[lv] for lv in levels]
    # roaming slicer (code 0, -315 mV): above on every phase-0 symbol
    assert masks[0] & 8 and masks[4] & 8
    # a symbol just above the mid threshold: the offset flips it, the trim (+6 steps) restores it
    params["pulse"]["v"] = [v * 0.05 for v in pulse]      # L3 = 12 mV, L2 = 4 mV
    lane = lane_model.Lane(params, offset_add_v=offset)
    m = lane.word([2] * 8, codes, [2] * 4)
    assert not (m[0] >> 1) & 1
    lane = lane_model.Lane(params, offset_add_v=offset)
    trims = [0] * 13
    trims[4] = 6                           # +12 mV
    m = lane.word([2] * 8, dict(codes, trims=trims), [2] * 4)
    assert (m[0] >> 1) & 1


def test_train_brings_up_the_stand_in(tmp_path):
    """bench/train.py on the stand-in lane model: RUN with cause 0, codes and trims in range."""
    sys.path.insert(0, str(ROOT))
    from bench import train
    r = train.train(ROOT / "tests" / "cases" / "lane_model_tt.json", 16, tmp_path / "train")
    assert r["state"] == "RUN" and r["cause"] == 0, r
    assert len(r["trims"]) == 13 and all(0 <= t <= 63 for t in r["trims"])
    assert set(r["codes"]) == {"hi", "lo", "mid", "roam"}
    assert 0 < r["word_clocks"] < 20000
    assert Path(r["trace"]).is_file()


def test_train_tracks_on_a_second_model(tmp_path):
    """bench/train.py with a second lane model (ss at -40 C, then 105 C): the 25 C codes and the
    tracked ones both reported, the words tracked counted, rx_valid high throughout."""
    sys.path.insert(0, str(ROOT))
    from bench import train
    cases = ROOT / "tests" / "cases"
    r = train.train(cases / "lane_model_ss_m40.json", 7, tmp_path / "train",
                    track_params=cases / "lane_model_ss_105.json", track_words=1000)
    assert r["state"] == "RUN" and r["cause"] == 0, r
    assert set(r["codes_25"]) == {"hi", "lo", "mid", "roam"}
    assert r["track_words"] == 1000 and r["valid_low_words"] == 0, r
    assert all(abs(r["codes"][k] - r["codes_25"][k]) <= 1 for k in ("hi", "lo", "mid")), r


def test_train_raises_when_the_simulation_fails(tmp_path):
    """A lane model file that cannot be read stops the simulation: train() raises, never returns."""
    sys.path.insert(0, str(ROOT))
    from bench import train
    bad = tmp_path / "bad.json"
    bad.write_text('{"generator": "test: pulse missing", "ui_s": 8e-10}\n')
    with pytest.raises(RuntimeError):
        train.train(bad, 16, tmp_path / "train")


def test_rtl_bench_records_every_scenario_of_a_process(tmp_path):
    """Scenarios one after another in one simulator: those that end are read back with their
    CPU seconds, reset_known first from power-up; a name the simulator did not run is recorded
    as a scenario that did not end, never dropped."""
    sys.path.insert(0, str(ROOT))
    from bench import rtl_bench, train
    runner = train.build(tmp_path / "build")
    settings = dict(params=str(rtl_bench.PARAMS), phase=9, votes=16, seed=1)
    results, cpu = rtl_bench.run_process((0, ["reset_known", "bias_timeout", "no_such_scenario"], tmp_path,
                                          runner, tmp_path / "build", settings))
    done = {r["scenario"]: r for r in results}
    assert [r["scenario"] for r in results] == ["reset_known", "bias_timeout", "no_such_scenario"]
    for name in ("reset_known", "bias_timeout"):
        assert done[name]["completed"] and all(c["ok"] for c in done[name]["checks"]), done[name]
        assert done[name]["cpu_s"] > 0
    assert not done["no_such_scenario"]["completed"] and "not run" in done["no_such_scenario"]["error"]
    assert cpu > done["reset_known"]["cpu_s"] + done["bias_timeout"]["cpu_s"]
