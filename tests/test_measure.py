"""Known answers of the lane's measurements (model/measure.py) and failures
on missing or garbled inputs (DR-23, DR-24). No simulator, except one short
ngspice run that prints nothing."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import prbs, rtl_harness  # noqa: E402
from bench.ngspice import SimError, read_wrdata, run_deck  # noqa: E402
from model import link, measure  # noqa: E402

UI = 800e-12
PATTERN = prbs.prbs7q_symbols(127) * 2
ISI = {-1: 0.006, 1: 0.04, 2: -0.015, 3: 0.012, 5: 0.004}


def samples(levels, isi=ISI):
    """v_n = levels[s_n] + sum_k c_k a_(n-k) over two pattern periods."""
    s = np.asarray(PATTERN)
    a = link.LEVELS[s]
    v = np.asarray(levels, dtype=float)[s]
    for k, ck in isi.items():
        v = v + ck * np.roll(a, k)
    return v, s


def test_linear_waveform_gives_level_ratio_one():
    c0 = 0.18
    v, s = samples(c0 * link.LEVELS)
    levels, cur = measure.level_fit(v, s)
    assert measure.level_ratio(levels) == pytest.approx(1.0, abs=1e-9)
    assert levels == pytest.approx(list(c0 * link.LEVELS), abs=1e-9)
    assert cur[1] == pytest.approx(0.04, abs=1e-9) and cur[3] == pytest.approx(0.012, abs=1e-9)
    # the raw means carry the pattern's ISI (DR-17): their ratio is not one
    assert abs(measure.level_ratio(measure.raw_means(v, s)) - 1.0) > 0.01


def test_known_compression_gives_its_ratio_back():
    c0 = 0.18
    lv = c0 * np.array([-0.95, -1 / 3, 1 / 3, 0.95])
    v, s = samples(lv)
    levels, _ = measure.level_fit(v, s)
    want = (0.95 - 1 / 3) / (2 / 3)
    assert measure.level_ratio(levels) == pytest.approx(want, abs=1e-9)


def test_level_fit_refuses_too_few_samples():
    with pytest.raises(ValueError):
        measure.level_fit(np.zeros(10), [0, 1, 2, 3] * 2 + [0, 1])


def test_level_ratio_refuses_unordered_levels():
    with pytest.raises(ValueError):
        measure.level_ratio([0.1, -0.1, 0.2, 0.3])


def test_constant_current_gives_known_energy():
    t = np.linspace(0, 100e-9, 5001)
    i = np.full_like(t, 9.0e-3)
    p = measure.average_power(t, i, 1.2, 10e-9, 90e-9)
    assert p == pytest.approx(10.8e-3, rel=1e-12)
    assert measure.energy_per_bit(p, 2.5e9) == pytest.approx(4.32e-12, rel=1e-12)


def test_energy_window_without_samples_fails():
    with pytest.raises(ValueError):
        measure.average_power(np.array([0.0, 1e-9]), np.array([1.0, 1.0]), 1.2, 5e-9, 6e-9)


def test_sr_edges_with_known_delay_give_known_latency():
    """Sampling instants every UI, pad times 1.3 ns before each, SR edges
    0.45 ns after the sampling instant (0.6 on one): the analog delay is the
    worst, 1.3 + 0.6 ns; an edge before every sampling instant is ignored."""
    ts = 10e-9 + np.arange(40) * UI
    pad = ts - 1.3e-9
    edges = list(ts[::3] + 0.45e-9) + [ts[7] + 0.6e-9, 5e-9]
    assert measure.analog_delay(edges, ts, pad) == pytest.approx(1.9e-9, abs=1e-15)
    # SR waveforms: digital_edges finds the crossings that make the edges
    t = np.arange(0, 50e-9, 1e-12)
    sr = np.where((t > 20e-9) & (t < 30e-9), 1.2, 0.0)
    init, ev = rtl_harness.digital_edges(t, sr, 1.2)
    assert init == 0 and [e[1] for e in ev] == [1, 0]
    assert ev[0][0] == pytest.approx(20e-9, abs=1.1e-12)


def test_no_edge_after_a_sample_fails():
    with pytest.raises(ValueError):
        measure.analog_delay([1e-9], [2e-9, 3e-9], [0.5e-9, 1.5e-9])


def test_pulse_arrival_is_the_half_peak_point_from_the_launch():
    """DR-24: the pad time is the pulse's 50 % point measured from the launch
    (the start of the source's edge), with no half-edge subtracted."""
    t = np.arange(0, 5e-9, 1e-12)
    p = np.clip((t - 1e-9) / 200e-12, 0, 1) * 0.3
    assert measure.pulse_arrival(t, p) == pytest.approx(1.1e-9, abs=1e-15)


def test_eye_width_of_a_trapezoid_eye():
    """Symbols alternating L1/L2 with linear 200 ps transitions at the UI
    edges: at threshold 0 the middle eye is open for UI minus the 100 ps of
    each half-transition that lies beyond it."""
    n = 64
    rng = np.random.default_rng(1)
    s = rng.integers(1, 3, n)
    t = np.arange(0, (n + 2) * UI, 1e-12)
    v = np.zeros_like(t)
    for i, si in enumerate(s):
        v[(t >= i * UI) & (t < (i + 1) * UI)] = link.LEVELS[si] * 0.18
    # 200 ps linear transitions centred on the UI boundaries
    k = np.ones(200) / 200
    v = np.convolve(v, k, mode="same")
    ts = (np.arange(4, n - 4) + 0.5) * UI
    w = measure.eye_width(t, v, ts, s[4:n - 4], 0.0, upper={2, 3}, step=1e-12)
    assert w == pytest.approx(UI, abs=3e-12)       # crossings exactly at the UI edges


def test_eye_width_open_at_the_scan_end_fails():
    with pytest.raises(ValueError):
        measure.open_width(np.arange(-5, 6) * 1e-12, [True] * 11)


def test_empty_wrdata_fails(tmp_path):
    f = tmp_path / "empty.txt"
    f.write_text("")
    with pytest.raises(SimError):
        read_wrdata(f)


def test_garbled_harness_output_fails(tmp_path):
    f = tmp_path / "words.txt"
    f.write_text("# t valid word checked errors\n1000.0 1 00ff\n")
    with pytest.raises(RuntimeError):
        rtl_harness.read_output(f)
    f.write_text("# nothing\n")
    with pytest.raises(RuntimeError):
        rtl_harness.read_output(f)


def test_garbled_params_json_fails(tmp_path):
    from model import lane_model
    f = tmp_path / "params.json"
    f.write_text('{"ui_s": 8e-10, "pulse": {"dt_s": 1e-12, "v": [0.1, 0.2')
    with pytest.raises(ValueError):
        lane_model.load(f)
    f.write_text(json.dumps({"ui_s": 8e-10}))
    with pytest.raises(ValueError):
        lane_model.load(f)


def test_deck_that_prints_nothing_fails(tmp_path):
    deck = "* prints nothing\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimError):
        run_deck(deck, tmp_path, name="quiet")


def test_lane_samples_follow_the_one_clock_schedule():
    """bench/lane.py samples symbol n at T_SRC + n*UI + (the model's main-cursor
    instant), every symbol once from the clocks' start on, phase p deciding
    symbols of one residue mod 4."""
    from bench.decks_lane import N_UNCLOCKED, T_CLK0, T_LANE_CLK0, T_SRC, TQ, clock_start
    from bench.lane import sample_plan

    class Model:
        d_sample = 150e-12
        t_sample = (T_CLK0 - T_SRC + d_sample) % TQ

        def instant(self, phase):
            return self.t_sample + phase * 25e-12 + UI

    m = Model()
    rows = sample_plan(dict(model=m, phase=13), T_SRC + (N_UNCLOCKED + 60) * UI, N_UNCLOCKED + 60)
    ns = sorted(r[1] for r in rows)
    assert ns == list(range(ns[0], ns[0] + len(ns))) and len(ns) >= 60 - 8
    assert N_UNCLOCKED - 8 <= ns[0] <= N_UNCLOCKED
    for ts, n, p in rows:
        assert ts == pytest.approx(T_SRC + n * UI + m.instant(13), abs=1e-15)
        assert ts > T_LANE_CLK0
        assert (ts - clock_start(13, p, T_LANE_CLK0) - m.d_sample) / TQ == pytest.approx(
            round((ts - clock_start(13, p, T_LANE_CLK0) - m.d_sample) / TQ), abs=1e-9)
    assert len({(n - p) % 4 for _, n, p in rows}) == 1


def test_edges_of_uncounted_samples_are_left_out():
    """DR-24: an edge after a sample outside the checked symbols is not
    taken as a late edge of the sample before it (it read 3.9 ns once)."""
    ts = np.arange(10) * 3.2e-9
    pad = ts - 0.5e-9
    edges = [ts[3] + 0.25e-9, ts[9] + 0.25e-9]
    counted = [True] * 9 + [False]
    assert measure.analog_delay(edges, ts, pad, counted) == pytest.approx(0.75e-9, abs=1e-15)
    # without the later sample the last edge would read one period late
    assert measure.analog_delay(edges, ts[:9], pad[:9]) == pytest.approx(0.75e-9 + 3.2e-9, abs=1e-15)


def test_threshold_eyes_of_a_synthetic_waveform():
    """DR-35: levels -0.3, -0.1, 0.1, 0.3 with ISI spreading each by +-0.04;
    phase 0's thresholds at the midpoints see eyes of 2 (0.1 - 0.04), phase
    1's high threshold 0.02 above its midpoint loses 0.04 on the upper eye."""
    v, s = samples([-0.3, -0.1, 0.1, 0.3], {1: 0.04 * 3 / 4, 2: 0.04 / 4})
    spread = [max(abs(v[s == j] - lv).max() for j, lv in enumerate([-0.3, -0.1, 0.1, 0.3]))]
    assert spread[0] == pytest.approx(0.04, abs=1e-12)
    phases = np.arange(len(s)) % 2
    eyes = measure.threshold_eyes(v, s, phases, [(-0.2, 0.0, 0.2), (-0.2, 0.0, 0.22)])
    assert eyes[0] == pytest.approx([0.12, 0.12, 0.12], abs=1e-9)
    assert eyes[1] == pytest.approx([0.12, 0.12, 0.08], abs=1e-9)
    # a threshold beyond a level's samples gives a negative eye
    assert min(measure.threshold_eyes(v, s, phases, [(-0.2, 0.0, 0.28)] * 2)[0]) == pytest.approx(-0.04, abs=1e-9)


def test_threshold_eyes_of_a_phase_without_a_level_fail():
    v, s = samples([-0.3, -0.1, 0.1, 0.3])
    phases = np.where(s == 3, 1, 0)
    with pytest.raises(ValueError, match="phase 0 sampled no symbol of level"):
        measure.threshold_eyes(v, s, phases, [(-0.2, 0.0, 0.2)] * 2)
