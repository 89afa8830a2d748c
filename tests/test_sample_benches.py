"""The sample benches slicer_cal and dac_match, without the kit: the cycles the
search reads (Icarus on the loop alone), the slicer's clock in the search deck,
and dac_match's figures from printed operating points."""
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import dac_match, slicer_cal  # noqa: E402
from bench.ngspice import SimError  # noqa: E402

CYCLES = 36     # ph0 cycles run (112 ns), past the search transient's end

# One loop a ph0 cycle, each with that cycle's decision inverted, and one
# unchanged; the decision of cycle p appears 0.4 ns after its rising edge
# and holds, as the SR latch's.
LOOP_TB = """`timescale 1ns/1ps
module tb;
  parameter [CYCLES-1:0] BASE = 0;
  localparam int N = CYCLES + 1;
  logic ph0 = 1'b0;
  logic [N-1:0] outp = '0;
  logic [5:0] trim [N];
  logic [N-1:0] fin, fs;
  realtime t_first_trim = -1, t_finished = -1;
  for (genvar i = 0; i < N; i++) begin : loops
    slicer_cal_loop dut (.ph0(ph0), .outp(outp[i]), .t5(trim[i][5]), .t4(trim[i][4]),
      .t3(trim[i][3]), .t2(trim[i][2]), .t1(trim[i][1]), .t0(trim[i][0]),
      .finished(fin[i]), .full_scale(fs[i]));
  end
  initial begin
    #0.1;
    forever begin ph0 = 1'b1; #1.6; ph0 = 1'b0; #1.6; end
  end
  int p = 0;
  always @(posedge ph0) begin
    #0.4;
    for (int i = 0; i < N; i++) outp[i] = (p < CYCLES) ? BASE[p] ^ (i == p) : 1'b0;
    p++;
  end
  always @(posedge trim[CYCLES][4]) if (t_first_trim < 0) t_first_trim = $realtime;
  always @(posedge fin[CYCLES]) if (t_finished < 0) t_finished = $realtime;
  initial begin
    #112;
    for (int i = 0; i < N; i++) $display("loop %0d trim %b finished %b", i, trim[i], fin[i]);
    $display("t_first_trim %0.3f", t_first_trim);
    $display("t_finished %0.3f", t_finished);
    $finish;
  end
endmodule
""".replace("CYCLES", str(CYCLES))


@pytest.mark.parametrize("seed", [1, 2])
def test_search_reads_the_clocked_cycles(tmp_path, seed):
    """The trim depends on the decisions of SEARCH_READS and on no other
    cycle's; the schedule's times are the bench's."""
    base = random.Random(seed).getrandbits(CYCLES)
    tb = tmp_path / "tb.sv"
    tb.write_text(LOOP_TB)
    vvp = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb", f"-Ptb.BASE={base}", "-o", str(vvp), str(tb)]
                           + [str(f) for f in slicer_cal.RTL], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    loops = {int(m[0]): (m[1], m[2]) for m in re.findall(r"loop (\d+) trim (\w+) finished (\w)", run.stdout)}
    assert len(loops) == CYCLES + 1, run.stdout
    assert all(f == "1" for _, f in loops.values())
    unchanged = loops[CYCLES][0]
    read = [p for p in range(CYCLES) if loops[p][0] != unchanged]
    assert read == list(slicer_cal.SEARCH_READS)
    times = dict(re.findall(r"(t_first_trim|t_finished) ([-\d.]+)", run.stdout))
    assert float(times["t_first_trim"]) == pytest.approx(slicer_cal.T_FIRST_TRIM * 1e9, abs=0.01)
    assert float(times["t_finished"]) == pytest.approx(slicer_cal.T_FINISHED * 1e9, abs=0.01)
    assert slicer_cal.T_FINISHED < slicer_cal.T_SEARCH


def test_search_clocks_each_read_and_the_cycle_before(tmp_path):
    vvp = tmp_path / "loop.vvp"
    deck = slicer_cal.deck_search([tmp_path / "header.spice"], 1.2, 0.933, 0.931, vvp)
    clk = re.search(r"^vclk clk_bench 0 pwl\((.*)\)$", deck, re.M)
    assert clk, "the slicer's clock is not a PWL source"
    values = [float(x) for x in clk.group(1).split()]
    points = list(zip(values[0::2], values[1::2]))
    rises = [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 == 1.2]
    want = sorted({c for r in slicer_cal.SEARCH_READS for c in (r - 1, r)})
    assert rises == pytest.approx([slicer_cal.T_EDGE + c * slicer_cal.PERIOD for c in want], abs=1e-15)
    # the logic's clock runs every cycle, as the measurement's
    assert f"vph0 ph0 0 {slicer_cal.clock(1.2)}" in deck
    assert "abits [ph0 outp]" in deck


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    return re.search(rf"^\.subckt {name} (.*)$", text, re.M | re.I).group(1).split()


def test_cm_deck_holds_the_lanes_afe(tmp_path):
    """The AFE instance wired by lane/afe.sp's port names, dacbias on iref as
    in lane/lane.sp, one operating point a temperature; the bench's cell list
    holds every cell the deck instantiates."""
    deck = slicer_cal.deck_cm([tmp_path / "header.spice"], 1.14, [25.0, 105.0])
    ports = subckt_ports(slicer_cal.AFE, "afe")
    inst = re.search(r"^xafe (.*) afe$", deck, re.M).group(1).split()
    wired = {"vdd": "vdd", "vss": "0"}
    assert inst == [wired.get(p, p) for p in ports]
    assert re.search(r"^Xdbias iref vss dacbias$", (ROOT / "lane" / "lane.sp").read_text(), re.M)
    assert "xbias iref 0 dacbias" in deck
    assert f"vpadp padp 0 {slicer_cal.SRC_CM}" in deck and f"vpadn padn 0 {slicer_cal.SRC_CM}" in deck
    temps = re.findall(r"^option temp=(\S+)\nop$", deck, re.M)
    assert [float(t) for t in temps] == [25.0, 105.0]
    assert re.findall(r'^echo "(\w+\d_v) = ', deck, re.M) == ["cm0_v", "vcmo0_v", "cm1_v", "vcmo1_v"]
    config = tomllib.loads((ROOT / "signoff" / "lilpamrx.toml").read_text())
    cells = next(b["cell"] for b in config["bench"] if b["name"] == "slicer_cal")
    home = {m: f.stem for f in (ROOT / "cells").glob("*.sp")
            for m in re.findall(r"^\.subckt (\S+)", f.read_text(), re.M)}
    used = {home[[t for t in ln.split() if "=" not in t][-1]]
            for ln in slicer_cal.AFE.read_text().splitlines() if ln[:1] in "Xx"}
    assert used | {"dacbias", "slicer"} <= set(cells)
    assert set(slicer_cal.DEV_CELLS) == set(cells)


@pytest.mark.parametrize("fault", ["missing", "temperature"])
def test_cm_run_that_misses_a_figure_or_temperature_fails(tmp_path, monkeypatch, fault):
    def fake(deck, work, name):
        at = [25.0, 80.0 if fault == "temperature" else 105.0]
        (work / f"{name}.log").write_text("".join(f"Doing analysis at TEMP = {t:f} and TNOM = 27.000000\n"
                                                  for t in at))
        return {"cm0_v": 0.89} if fault == "missing" else {"cm0_v": 0.89, "cm1_v": 0.85}

    monkeypatch.setattr(slicer_cal, "run_deck", fake)
    with pytest.raises(SystemExit):
        slicer_cal.afe_cm(tmp_path, [], 1.14, [25.0, 105.0])


def test_cm_run_gives_each_temperatures_cm(tmp_path, monkeypatch):
    def fake(deck, work, name):
        (work / f"{name}.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                                          "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
        return {"cm0_v": 0.971, "cm1_v": 1.006, "vcmo0_v": 0.973, "vcmo1_v": 1.009}

    monkeypatch.setattr(slicer_cal, "run_deck", fake)
    assert slicer_cal.afe_cm(tmp_path, [], 1.26, [25.0, -40.0]) == [(0.971, 0.973), (1.006, 1.009)]


def printed(transfer, cm=0.0):
    """What the dac_match deck prints, from {name: function of code -> V}."""
    figs = {}
    for name, (_, bits, _) in dac_match.DACS.items():
        for c in dac_match.CODES:
            figs[f"d_{name}_{c}"] = transfer[name](c % (1 << bits))
            figs[f"m_{name}_{c}"] = cm
        figs[f"d_{name}_z0"] = figs[f"d_{name}_z1"] = 0.0
        figs[f"idd_{name}"] = 150.0
    return figs


def binary(lsb, bits, rng, offset=0.0):
    weights = lsb * (1 << np.arange(bits)) * (1 + 0.01 * rng.standard_normal(bits))
    return (lambda c: offset + float(((c >> np.arange(bits)) & 1) @ weights)), weights


def test_dac_match_superposition_gives_the_full_fit():
    rng = np.random.default_rng(3)
    transfer, full = {}, {}
    for name, (_, bits, lsb) in dac_match.DACS.items():
        transfer[name], _ = binary(lsb, bits, rng, offset=-0.3 if name == "roam" else 0.0)
        codes = np.arange(1 << bits)
        full[name] = np.polyfit(codes, [transfer[name](c) for c in codes], 1)[0]
    res = dac_match.results(printed(transfer))
    for name in dac_match.DACS:
        assert res[f"lsb_{name}_mv"] == pytest.approx(full[name] * 1e3, rel=1e-9)
        assert res[f"superposition_err_{name}_lsb"] == pytest.approx(0, abs=1e-9)
    roam = full["roam"] / dac_match.DACS["roam"][2]
    worst = max(abs(full[n] / dac_match.DACS[n][2] / roam - 1) * 100 for n in ("hi", "lo", "mid"))
    assert res["ratio_err_max_pct"] == pytest.approx(worst, rel=1e-9)


def test_dac_match_reports_a_check_code_off_superposition():
    rng = np.random.default_rng(4)
    transfer = {name: binary(lsb, bits, rng)[0] for name, (_, bits, lsb) in dac_match.DACS.items()}
    straight = transfer["roam"]
    transfer["roam"] = lambda c: straight(c) + (0.002 if c == 42 else 0.0)
    res = dac_match.results(printed(transfer))
    assert res["superposition_err_roam_lsb"] == pytest.approx(0.002 / (res["lsb_roam_mv"] * 1e-3), rel=1e-6)


def test_dac_match_missing_figure_fails():
    rng = np.random.default_rng(5)
    figs = printed({name: binary(lsb, bits, rng)[0] for name, (_, bits, lsb) in dac_match.DACS.items()})
    del figs["d_mid_16"]
    with pytest.raises(SimError):
        dac_match.results(figs)


def test_dac_match_deck_measures_each_code_once():
    deck = dac_match.deck("header.spice", "cells.spice", 1.2)
    assert deck.count("\nop\n") == len(dac_match.CODES) + 2
    assert sorted(dac_match.CODES[:dac_match.NBITS + 1]) == [0] + [1 << b for b in range(dac_match.NBITS)]


def bisect(threshold, ref, centre, width, steps):
    """One bisection as the measure deck runs it, on an ideal slicer: offset, mV."""
    lo, hi = ref + centre - width, ref + centre + width
    for _ in range(steps):
        m = (lo + hi) / 2
        if m > ref + threshold:
            hi = m
        else:
            lo = m
    return 1000 * ((lo + hi) / 2 - ref)


def test_narrow_brackets_end_in_the_full_brackets_cell(monkeypatch):
    """Every offset, inside its first bracket or not, ends in the cell that
    +-100 mV in 10 steps gives; only the last bracket's edge stops the bench."""
    runs = []

    def fake(work, name, includes, vdd, cm, vcmo, temp, bits, f1, cases):
        runs.append(name)
        return [bisect(shift[(which, ref)], ref, *bracket) for which, ref, *bracket in cases]

    monkeypatch.setattr(slicer_cal, "measure", fake)
    monkeypatch.setattr("builtins.print", lambda *a, **k: None)
    rng = random.Random(7)
    seen = set()
    for trial in range(300):
        code = rng.randint(-31, 31)
        shift = {("trim", r): rng.uniform(-0.03, 0.03) if trial % 3 else rng.uniform(-0.099, 0.099)
                 for r in slicer_cal.REFS}
        untrimmed = code * rng.uniform(1.5e-3, 3.7e-3) + rng.uniform(-0.004, 0.004)
        shift[("zero", 0.0)] = max(-0.099, min(0.099, untrimmed))
        runs.clear()
        got = slicer_cal.offsets(None, [], 1.2, 0.933, 0.931, 25, [0] * 6, {}, code)
        want = [bisect(shift[("trim", r)], r, *slicer_cal.BRACKET) for r in slicer_cal.REFS]
        want.append(bisect(shift[("zero", 0.0)], 0.0, *slicer_cal.BRACKET))
        assert got == pytest.approx(want, abs=1e-9)
        assert runs[0] == "measure" and len(runs) <= 3
        seen.add(len(runs))
    assert seen == {1, 2, 3}


def test_brackets_lie_on_one_grid():
    cells = 2 * slicer_cal.BRACKET[1] / 2 ** slicer_cal.BRACKET[2]
    assert cells == pytest.approx(slicer_cal.CELL)
    brackets = [b for r in slicer_cal.REFS for b in slicer_cal.TRIMMED[r]]
    brackets += [b for code in range(-31, 32) for b in slicer_cal.untrimmed_brackets(code)]
    for centre, width, steps in brackets:
        assert 2 * width / 2 ** steps == pytest.approx(cells)
        edge = (centre - width + slicer_cal.BRACKET[1]) / cells
        assert edge == pytest.approx(round(edge), abs=1e-6)


@pytest.mark.parametrize("count", [1, 4])
def test_measure_deck_holds_its_cases(tmp_path, count):
    """ngspice's vector(1) is a scalar, which cannot be indexed: the offsets'
    vector has room for every case, one case included."""
    cases = [("trim", 0.0, 0.0, 0.00625, 6), ("trim", 0.187, 0.0, 0.0125, 7),
             ("trim", -0.187, 0.0, 0.0125, 7), ("zero", 0.0, 0.0, 0.100, 10)][-count:]
    deck = slicer_cal.deck_measure([tmp_path / "header.spice"], 1.2, 0.933, 0.931, 25, [0] * 6, cases)
    size = int(re.search(r"^let got = vector\((\d+)\)$", deck, re.M).group(1))
    assert size >= max(2, count)
    assert sorted(int(n) for n in re.findall(r"^let got\[(\d+)\]", deck, re.M)) == list(range(count))


def test_measure_deck_reads_one_decision_a_cycle(tmp_path):
    """One transient; the first cycle, SETTLE_CYCLES after the trim change
    and REF_SETTLE_CYCLES after the reference's are dropped, every other
    cycle is one bisection step, stopped at its read. The untrimmed case runs
    first, from trim 0, at the reference of the operating point."""
    cases = [("trim", 0.0, 0.0, 0.00625, 5), ("trim", 0.187, 0.0, 0.0125, 6), ("zero", 0.0, 0.0, 0.0125, 6)]
    assert slicer_cal.order(cases) == [2, 0, 1]
    read, cycles = slicer_cal.schedule(cases)
    settle, ref_settle = slicer_cal.SETTLE_CYCLES, slicer_cal.REF_SETTLE_CYCLES
    second = 7 + settle
    third = second + 5 + ref_settle
    assert read == list(range(1, 7)) + list(range(second, second + 5)) + list(range(third, third + 6))
    assert cycles == third + 6
    deck = slicer_cal.deck_measure([tmp_path / "header.spice"], 1.2, 0.933, 0.931, 25, [1, 0, 1, 0, 0, 0], cases)
    assert re.search(r"^vr vr 0 0\.0$", deck, re.M)
    assert deck.count("alter vr dc = ") == 1 and "alter vr dc = 0.187" in deck
    assert len(re.findall(r"^tran ", deck, re.M)) == 1
    stops = [float(t) for t in re.findall(r"^stop when time ge (\S+)$", deck, re.M)]
    assert stops == pytest.approx([slicer_cal.read_time(k) - 1e-12 for k in range(cycles - 1)], abs=1e-15)
    end = float(re.search(r"^tran \S+ (\S+) ", deck, re.M).group(1))
    assert end == pytest.approx(slicer_cal.read_time(cycles - 1), abs=1e-15)
    # every trim bit low for the untrimmed case, then bits 0 and 2 high
    assert all(re.search(rf"^vt{k} t{k} 0 0$", deck, re.M) for k in range(6))
    assert "alter vt0 dc = 1.2" in deck and "alter vt2 dc = 1.2" in deck
    assert len(re.findall(r"^resume$", deck, re.M)) == settle + ref_settle
    # each resume deletes the stop just hit, numbered from 1 in the deck's order
    lines = deck.splitlines()
    resumes = [i for i, ln in enumerate(lines) if ln.strip() == "resume"]
    assert all(lines[i - 2].strip() == "delete $&hit" and lines[i - 1].strip() == "let hit = hit + 1"
               for i in resumes)
    assert "let hit = 1" in lines[:lines.index(next(ln for ln in lines if ln.startswith("stop when")))]
