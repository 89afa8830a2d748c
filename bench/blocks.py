"""`blocks`: the lane model from block simulations at the corner, PHASE, training, model eyes."""
import json
import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import block_decks as decks
from bench import plots, prbs
from bench.decks_lane import (DAC, FIRST_SAMPLED, N_CHECKED, N_LEAD, N_PREAMBLE, N_SLICERS, N_TRAIL, PHASE_STEP, ROOT,
                              STREAM_START, T_CLK0, T_SRC, TQ, UI, BenchError)
from model import afe_static, equaliser, link, measure

L3_ISI_MAX = 0.300         # DR-1 guard: L3 + ISI at the slicer
NOISE_PAD = 1e-3           # input-referred noise at the pad, V rms (specification, ser_model)
RJ = 8e-12                 # random jitter, s rms (specification, ser_model)
RUN_STATE = 6              # rx_seq's RUN
F_WINDOW = 200e-12         # f fitted within this of the main cursor's offset in the symbol
PATTERN = prbs.prbs7q_symbols(127)


def tag(temp):
    """A temperature as a figure-name part: 25, 105, m40."""
    return f"{'m' if temp < 0 else ''}{abs(int(round(temp)))}"


def other_ends(temp):
    """The far end(s) of -40..105 C from the corner's temperature."""
    return [-40.0, 105.0] if -40 < temp < 105 else ([-40.0] if temp >= 105 else [105.0])


def slicer_thresholds(dac, codes, trims, trim_step, offsets=None):
    """Effective threshold of each of the 13 slicers: DAC reference plus
    offset, less the trim (t = s*mag*step, s = +1 for trim5 = 0)."""
    th = np.zeros(N_SLICERS)
    for p in range(4):
        th[p] = -dac["lo"][codes["lo"]]
        th[4 + p] = dac["mid"][codes["mid"]]
        th[8 + p] = dac["hi"][codes["hi"]]
    th[12] = dac["roam"][codes["roam"]]
    t = np.asarray(trims, int)
    trim_v = np.where(t & 0x20, -1.0, 1.0) * (t & 0x1F) * trim_step
    return th + (np.zeros(N_SLICERS) if offsets is None else np.asarray(offsets)) - trim_v


class TempModel:
    """The link model at one temperature: pulse, static curve, DACs, sampling instant."""

    def __init__(self, temp, t, p, ppad, dc, timing, note, static=None, dip=0.0):
        self.temp, self.t, self.p, self.ppad, self.note, self.dip = temp, t, p, ppad, note, dip
        vs, y = dc["afe"]
        self.x_v, self.y_v, self.g0 = afe_static.from_dc_sweep(vs, y)
        if static is not None:             # f from the pattern response, not the DC sweep
            self.x_v, self.y_v = static
        # the evaluating slicers' dip at the instant: a sample is (1 - dip) of the node
        self.y_v = (1.0 - dip) * np.asarray(self.y_v)
        self.f = afe_static.curve(self.x_v, self.y_v)
        self.dac, self.zero = dc["dac"], dc.get("zero")
        self.d_sample = timing["d_sample"]
        self.trim_step = timing["trim_step"]
        # ph0's effective instant at PHASE 0 on the axis of symbol 0 (mod TQ)
        self.t_sample = (T_CLK0 - T_SRC + self.d_sample) % TQ

    def instant(self, phase):
        return link.main_cursor_instant(self.t, self.p, UI, self.t_sample + phase * PHASE_STEP)

    def samples(self, phase):
        ks, c = link.cursors(self.t, self.p, UI, self.instant(phase))
        return ks, c, link.pattern_levels(ks, c, PATTERN, self.f)

    def eyes(self, phase, th=None):
        """Pattern eye heights, fitted levels and level ratio; with the 13
        thresholds th, also each eye's least margin over the four phases."""
        ks, c, v = self.samples(phase)
        heights = link.eye_heights(v, PATTERN)
        seq = np.concatenate([v, v])      # the period twice: the fit's neighbours exist
        levels, _ = measure.level_fit(seq, PATTERN + PATTERN)
        margins = None
        if th is not None:
            margins = [min(link.eye_margins(v, PATTERN, (th[p], th[4 + p], th[8 + p]))[j] for p in range(4))
                       for j in range(3)]
        return dict(ks=ks, c=c, heights=heights, levels=levels,
                    ratio=measure.level_ratio(levels), margins=margins)

    def midband_gain(self):
        """|slicer/pad| at 312.5 MHz from the two pulse responses."""
        w = np.exp(-2j * np.pi * self.t / TQ)
        return abs(np.sum(self.p * w)) / abs(np.sum(self.ppad * w))


def large_signal(grid, full, small):
    """The clocked L2 pulse's correction to full swing, and f, from the
    pattern responses of the lane without slicers at full swing and at its
    linear reference (bench/block_decks.py, pattern):

        p = p_L2 + (h_full - h_small),

    h the best linear pulses of the two responses, so that the slicer bank's
    load and kickback stay those of the clocked pulse; f the odd cubic from
    h_full's prediction to the full-swing samples within F_WINDOW of the main
    cursor's offset in the symbol. Returns the correction on `grid`, f's
    table and the rms of the pattern fit."""
    sym = full["symbols"]
    tb, hf = link.best_linear_pulse(full["t"], full["y"], sym, T_SRC, UI)
    _, hs = link.best_linear_pulse(small["t"], small["y"], sym, T_SRC, UI)
    taper = np.clip((tb[-1] - tb) / (2 * UI), 0.0, 1.0)     # to zero over the fit's last 2 UI
    corr = np.interp(grid, tb, (hf - hs) * taper, left=0.0, right=0.0)
    # f about the sampling instants
    a = link.LEVELS[np.asarray(sym)]
    ks = np.arange(-2, 25)
    ns = np.arange(ks[-1] + 1, len(sym) - 2)
    tau_m = tb[int(np.argmax(hf))] % UI
    xs, ys = [], []
    for tau in tau_m + np.arange(-F_WINDOW, F_WINDOW + 1e-15, 10e-12):
        c = np.interp(tau + ks * UI, tb, hf, left=0.0, right=0.0)
        xs.append(sum(ck * a[ns - k] for k, ck in zip(ks, c)))
        ys.append(np.interp(T_SRC + ns * UI + tau, full["t"], full["y"]))
    xs, ys = np.concatenate(xs), np.concatenate(ys)
    x_v, y_v = afe_static.from_pattern(xs, ys)
    rms = float(np.std(ys - np.mean(ys) - afe_static.curve(x_v, y_v)(xs)))
    return corr, (x_v, y_v), rms


def without_dip(head, tail, d_sample):
    """The clocked head without the evaluating slicers' dips at its instants,
    and the dip (bench/block_decks.py pulse; model/link.py, instant_dip)."""
    t_a = decks.PULSE_CLOCKED - decks.SPLICE_FADE
    instants = head["clock0"] + d_sample + np.arange(int((head["t"][-1] - head["clock0"]) / UI) + 2) * UI
    dip, fit, p = link.instant_dip(head["t"], head["p"], tail["t"], tail["p"], instants, t_a)
    return dict(head, p=p, dip=dip, dip_fit=fit)


def spliced(head, tail, d_sample):
    """The clocked head without its dips and the unclocked tail as one pulse
    of PULSE_LEN (DR-34), with the dip and the splice's figures: the largest
    gap between the two across the fade, and how early the unclocked pulse
    arrives."""
    head = without_dip(head, tail, d_sample)
    t_a, t_b = decks.PULSE_CLOCKED - decks.SPLICE_FADE, decks.PULSE_CLOCKED
    grid = tail["t"][tail["t"] < decks.PULSE_LEN]
    out = dict(t=grid, kick_pp=head["kick_pp"], dip=head["dip"], dip_fit=head["dip_fit"])
    for key in ("p", "ppad"):
        head_p = np.interp(grid, head["t"], head[key])
        out[key] = link.splice(grid, head_p, tail[key][:len(grid)], t_a, t_b)
    fade = (grid >= t_a) & (grid <= t_b)
    out["splice_step"] = float(np.max(np.abs(np.interp(grid[fade], head["t"], head["p"]) - tail["p"][:len(grid)][fade])))
    out["early"] = measure.pulse_arrival(head["t"], head["p"]) - measure.pulse_arrival(tail["t"], tail["p"])
    out["beyond"] = (tail["t"][len(grid):], tail["p"][len(grid):])
    return out


def tail_figures(m, phase, beyond, out):
    """The pulse's length, and its cursors beyond the clocked window and beyond its end (DR-34)."""
    t_main = m.instant(phase)
    ks, c = link.cursors(m.t, m.p, UI, t_main)
    out("pulse_len_ui", (m.t[-1] - m.t[0] + (m.t[1] - m.t[0])) / UI)
    out("clocked_window_ui", decks.PULSE_CLOCKED / UI)
    out("tail_beyond_clocked_mv", float(np.sum(np.abs(c[t_main + ks * UI >= decks.PULSE_CLOCKED]))) * 1e3)
    tb, pb = beyond
    kb = np.arange(int(np.ceil((tb[0] - t_main) / UI)), int(np.floor((tb[-1] - t_main) / UI)) + 1)
    out("tail_beyond_pulse_mv", float(np.sum(np.abs(np.interp(t_main + kb * UI, tb, pb)))) * 1e3)


def lane_stream():
    """The symbols of the lane's transient (bench/lane.py), from PRBS7Q's symbol STREAM_START."""
    return prbs.prbs7q_symbols(STREAM_START + N_PREAMBLE + N_CHECKED + N_TRAIL)[STREAM_START:]


def preamble_figures(m, phase, th, out):
    """The eye the lane's preamble loses against the whole history, on the
    model at the lane's sampled symbols (DR-34)."""
    ks, c = link.cursors(m.t, m.p, UI, m.instant(phase))
    triples = [(th[p], th[4 + p], th[8 + p]) for p in range(4)]
    loss, loss_th = link.preamble_loss(ks, c, lane_stream(), FIRST_SAMPLED, m.f, triples)
    out("preamble_symbols", N_PREAMBLE)
    out("preamble_eye_loss_mv", loss * 1e3)
    out("preamble_threshold_eye_loss_mv", loss_th * 1e3)
    # the same without the unclocked part: the clocked lead's history alone
    short = prbs.prbs7q_symbols(N_LEAD + N_CHECKED + N_TRAIL)
    loss, loss_th = link.preamble_loss(ks, c, short, N_LEAD // 2, m.f, triples)
    out("preamble_lead_only_eye_loss_mv", loss * 1e3)
    out("preamble_lead_only_threshold_eye_loss_mv", loss_th * 1e3)


def splice_check(m, phase, pr, corr, out):
    """The spliced pulse against 80 UI clocked at 25 C (BLOCKS_SPLICE_CHECK=1,
    once): the largest difference from the fade on, the ISI sum of the
    cursors' differences and the smallest pattern eye with each."""
    long = pr["long"]
    n = min(len(long["p"]), len(m.t))
    from_fade = m.t[:n] >= decks.PULSE_CLOCKED - decks.SPLICE_FADE
    out("splice_check_error_mv", float(np.max(np.abs(pr["p"][:n] - long["p"][:n])[from_fade])) * 1e3)
    t_main = m.instant(phase)
    _, c_s = link.cursors(m.t[:n], pr["p"][:n], UI, t_main)
    _, c_l = link.cursors(long["t"][:n], long["p"][:n], UI, t_main)
    out("splice_check_isi_mv", float(np.sum(np.abs(c_s - c_l))) * 1e3)
    eye = {}
    for name, p in (("spliced", pr["p"][:n]), ("clocked", long["p"][:n])):
        ks, c = link.cursors(m.t[:n], p + corr[:n], UI, t_main)
        eye[name] = min(link.eye_heights(link.pattern_levels(ks, c, PATTERN, m.f), PATTERN))
    out("splice_check_eye_spliced_mv", eye["spliced"] * 1e3)
    out("splice_check_eye_clocked_mv", eye["clocked"] * 1e3)


def check_level_plan(l3, isi):
    """DR-1: L3 + ISI at the slicer must stay within the roaming DAC's reach."""
    if l3 + isi > L3_ISI_MAX:
        raise BenchError(f"L3 + ISI = {(l3 + isi) * 1e3:.1f} mV at the slicer exceeds "
                         f"{L3_ISI_MAX * 1e3:.0f} mV (DR-1)")


def choose_phase(m):
    """PHASE with the largest smallest pattern eye at 25 C (DR-4)."""
    best = max(range(32), key=lambda ph: min(m.eyes(ph)["heights"]))
    return best


def midpoint_codes(m, phase):
    """Fallback until the logic trains: thresholds at the midpoints of the
    fitted levels, as the nearest DAC codes; a midpoint off its DAC is an error."""
    lv = m.eyes(phase)["levels"]
    targets = {"hi": (lv[2] + lv[3]) / 2, "lo": -(lv[0] + lv[1]) / 2, "mid": (lv[1] + lv[2]) / 2, "roam": lv[3]}
    codes, clamped = {}, 0
    for name, target in targets.items():
        tr = np.asarray(m.dac[name])
        if not min(tr) <= target <= max(tr):
            if name != "roam":
                raise BenchError(f"midpoint {name} = {target * 1e3:.1f} mV is outside its DAC's range "
                                 f"{min(tr) * 1e3:.1f}..{max(tr) * 1e3:.1f} mV (DR-1)")
            clamped = 1
        codes[name] = int(np.argmin(np.abs(tr - target)))
    return codes, clamped


def write_params(path, m, corner, noise_v, zero_25=None):
    """The lane model at m's temperature as JSON; DACs in zero from 25 C (zero_25) where only
    25 C measured them."""
    zero = m.zero if m.zero is not None else zero_25
    params = {
        "generator": "bench/blocks.py (signoff bench blocks): clocked pulse to full swing and static curve "
                     "from the pattern responses, DC sweeps, slicer decks"
                     + ("" if m.zero is not None else "; zero_v at 25 C"),
        "corner": corner, "temp_c": m.temp, "ui_s": UI,
        "pulse": {"dt_s": float(m.t[1] - m.t[0]), "v": [round(float(x), 9) for x in m.p]},
        "t_sample_s": m.t_sample,
        "afe_static": {"x_v": [float(x) for x in m.x_v], "y_v": [float(y) for y in m.y_v]},
        "dac_v": {k: [float(x) for x in m.dac[k]] for k in DAC},
        "zero_v": {k: float(zero[k]) for k in DAC},
        "trim_step_v": m.trim_step,
        "offset_v": [0.0] * N_SLICERS,
        "noise_v": noise_v,
    }
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(params) + "\n")


def train_codes(params_path, phase, work, m25, out, track_path=None, track_words=20000):
    """Training through the logic (bench/train.py) at 25 C, then track_words
    words of tracking in RUN on the model at the corner's temperature
    (track_path, DR-37); on failure the midpoint fallback, flagged: returns
    (codes, trims, trained)."""
    try:
        from bench.train import STATE_CODE, train
        r = train(str(params_path), phase, str(work / "train"), track_params=track_path,
                  track_words=track_words if track_path else 0)
        state = r["state"] if isinstance(r["state"], int) else STATE_CODE[r["state"]]
        cause = int(r["cause"])
        out("train_state", state)
        out("train_cause", cause)
        out("train_word_clocks", int(r["word_clocks"]))
        if r["codes_25"]:
            for k in ("hi", "lo", "mid"):
                out(f"code_{k}_25", int(r["codes_25"][k]))
        out("train_track_words", r["track_words"])
        out("train_valid_low_words", r["valid_low_words"])
        out("train_track_errors", r["track_errors"])
        if track_path and r["track_words"] == 0 and state == RUN_STATE:
            raise RuntimeError("the logic reached RUN but did not track")
        codes = {k: int(r["codes"][k]) for k in DAC}
        trims = [int(x) for x in r["trims"]]
        if state == RUN_STATE and cause == 0 and len(trims) == N_SLICERS:
            return codes, trims, True
        print(f"note: training ended in state {state}, cause {cause}, not RUN with cause 0", flush=True)
    except Exception as e:                 # noqa: BLE001 -- any failure of the logic's bench is a failed training
        print(f"note: training failed: {type(e).__name__}: {e}", flush=True)
        out("train_state", -1)
        out("train_cause", -1)
    print("note: codes below are the midpoint fallback, not codes the logic found (DR-7)", flush=True)
    codes, clamped = midpoint_codes(m25, phase)
    out("fallback_roam_clamped", clamped)
    return codes, [0] * N_SLICERS, False


def run_decks(pool, lane, temps, clocked):
    """The DC deck and the pulses first, then the slicer decks, which need
    the AFE's output common mode."""
    f_long = None
    if os.environ.get("BLOCKS_SPLICE_CHECK") == "1":    # once, outside CI: 80 UI clocked at 25 C
        f_long = pool.submit(decks.pulse, lane, 25.0, "pulse25_long", decks.PULSE_LEN)
    f_pulse = {T: pool.submit(decks.pulse, lane, T, f"pulse{tag(T)}") for T in clocked}
    f_dc = pool.submit(decks.dc_deck, lane, temps)
    f_tail = {T: pool.submit(decks.tail, lane, T, f"tail{tag(T)}") for T in clocked}
    dc, far = f_dc.result()
    f_timing = pool.submit(decks.slicer_deck, lane, clocked,
                           [(dc[T]["cm_afe"], dc[T]["cm_dac"]) for T in clocked])
    f_noise = {T: pool.submit(decks.slicer_noise, lane, T, dc[T]["cm_afe"], f"slicer_noise{tag(T)}")
               for T in clocked}
    f_pattern = {(T, s): pool.submit(decks.pattern, lane, T, f"pattern{tag(T)}_{k}", s)
                 for T in clocked for k, s in (("full", 1.0), ("small", decks.PATTERN_SMALL))}
    timing = f_timing.result()
    pulses = {T: spliced(f_pulse[T].result(), f_tail[T].result(), timing[T]["d_sample"]) for T in clocked}
    patterns = {T: (f_pattern[(T, 1.0)].result(), f_pattern[(T, decks.PATTERN_SMALL)].result()) for T in clocked}
    if f_long is not None:
        pulses[25.0]["long"] = without_dip(f_long.result(), f_tail[25.0].result(), timing[25.0]["d_sample"])
    return dc, far, pulses, patterns, timing, {T: f.result() for T, f in f_noise.items()}


def blocks(lane, out, params_out=None, plots_to_doc=False):
    """Everything `blocks` measures; prints its figures and returns the plan."""
    tc = lane.temp
    ends = other_ends(tc)
    temps = sorted({25.0, tc, *ends})
    clocked = sorted({25.0, tc})
    # four ngspice runs at a time (one thread each), or $BLOCKS_POOL
    workers = int(os.environ.get("BLOCKS_POOL", "4"))
    listed = lambda ts: ", ".join(f"{T:g}" for T in ts)
    print(f"blocks: the DC, ac and noise decks at {listed(temps)} C, the pulse, pattern and slicer decks "
          f"at {listed(clocked)} C, {workers} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            dc, far, pulses, patterns, timing, snoise = run_decks(pool, lane, temps, clocked)
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)    # queued decks never start
            raise
    print("blocks: the lane model from the decks, PHASE and the level plan", flush=True)
    out("pad_cm_min_v", min(far))
    out("pad_cm_max_v", max(far))
    for T in temps:
        if T not in timing:
            near = min(clocked, key=lambda c: abs(c - T))
            timing[T] = timing[near]
            print(f"note: slicer sampling instant and trim step at {T:g} C taken from {near:g} C", flush=True)
    # the L2 pulse to full swing, and f, from the pattern responses
    large = {T: large_signal(pulses[T]["t"], *patterns[T]) for T in clocked}
    for T in clocked:
        pr, corr = pulses[T], large[T][0]
        out(f"pattern_fit_rms_{tag(T)}_mv", large[T][2] * 1e3)
        out(f"large_signal_peak_{tag(T)}_pct", (np.max(pr["p"] + corr) / np.max(pr["p"]) - 1) * 100)
        out(f"large_signal_delay_{tag(T)}_ps",
            (measure.pulse_arrival(pr["t"], pr["p"] + corr) - measure.pulse_arrival(pr["t"], pr["p"])) * 1e12)
    models = {}
    for T in temps:
        if T in pulses:
            pr = pulses[T]
            models[T] = TempModel(T, pr["t"], pr["p"] + large[T][0], pr["ppad"], dc[T], timing[T],
                                  "clocked pulse", static=large[T][1], dip=pr["dip"])
        else:
            base = min(clocked, key=lambda c: abs(c - T))   # 25 C: the other end lies beyond it
            pr = pulses[base]
            f, h, hp = dc[T]["ac"]
            fb, hb, hpb = dc[base]["ac"]
            p = link.scale_pulse(pr["t"], pr["p"] + large[base][0], f, h / np.interp(f, fb, hb))
            ppad = link.scale_pulse(pr["t"], pr["ppad"], f, hp / np.interp(f, fb, hpb))
            models[T] = TempModel(T, pr["t"], p, ppad, dc[T], timing[T],
                                  f"{base:g} C clocked pulse and pattern fit times the lane's ac transfer "
                                  f"ratio {T:g}/{base:g} C", static=large[base][1], dip=pr["dip"])
    for T in clocked:
        out(f"kickback_pp_{tag(T)}_mv", pulses[T]["kick_pp"] * 1e3)
        out(f"splice_step_{tag(T)}_mv", pulses[T]["splice_step"] * 1e3)
        out(f"unclocked_early_{tag(T)}_ps", pulses[T]["early"] * 1e12)
        d, g, rms = pulses[T]["dip_fit"]
        out(f"instant_dip_{tag(T)}_pct", pulses[T]["dip"] * 100)
        out(f"dip_fit_delay_{tag(T)}_ps", d * 1e12)
        out(f"dip_fit_gain_{tag(T)}", g)
        out(f"dip_fit_rms_{tag(T)}_mv", rms * 1e3)
    m25, mc = models[25.0], models[tc]
    for T in clocked:
        out(f"t_sample_{tag(T)}_ps", timing[T]["d_sample"] * 1e12)
    out("t_sample_model_ps", m25.t_sample * 1e12)
    out("trim_step_mv", m25.trim_step * 1e3)
    out("slicer_offset_mv", timing[25.0]["offset_zero"] * 1e3)
    for name in DAC:
        tr = np.asarray(m25.dac[name])
        n = np.arange(len(tr))
        fit = np.polyfit(n, tr, 1)
        out(f"dac_{name}_lsb_mv", fit[0] * 1e3)
        out(f"dac_{name}_inl_lsb", float(np.max(np.abs(np.polyval(fit, n) - tr)) / abs(fit[0])))
        out(f"dac_{name}_zero_mv", m25.zero[name] * 1e3)
        out(f"dac_{name}_superposition_mv", dc[25.0]["superposition"][name] * 1e3)
    out("afe_cm_v", dc[25.0]["cm_afe"])
    out("dac_cm_v", dc[25.0]["cm_dac"])
    noise = {T: math.hypot(snoise[T], dc[T]["noise_afe"]) for T in clocked}
    print("note: slicer noise from the slicer's impulse-sensitivity deck (bench/decks/slicer_noise.sp) "
          "at the AFE's output CM; AFE noise from .noise of the lane without slicers, 1 MHz..20 GHz", flush=True)
    out("slicer_noise_mv", snoise[25.0] * 1e3)
    out("afe_noise_mv", dc[25.0]["noise_afe"] * 1e3)
    # PHASE from the 25 C pattern eye (DR-4); the level plan there (DR-1)
    phase = choose_phase(m25)
    e25 = m25.eyes(phase)
    ks, c = e25["ks"], e25["c"]
    l3, isi = float(c[ks == 0][0]), float(np.sum(np.abs(c[ks != 0])))
    out("phase", phase)
    out("l3_mv", l3 * 1e3)
    out("isi_mv", isi * 1e3)
    # the same from the L2 pulse alone (small-signal), for the record
    ks2, c2 = link.cursors(m25.t, pulses[25.0]["p"], UI, m25.instant(phase))
    out("l3_small_signal_mv", float(c2[ks2 == 0][0]) * 1e3)
    out("isi_small_signal_mv", float(np.sum(np.abs(c2[ks2 != 0]))) * 1e3)
    for j, h in enumerate(e25["heights"]):
        out(f"eye25_{j}_mv", h * 1e3)
    for j, lv in enumerate(e25["levels"]):
        out(f"level25_{j}_mv", lv * 1e3)
    check_level_plan(l3, isi)
    if "long" in pulses[25.0]:
        splice_check(m25, phase, pulses[25.0], large[25.0][0], out)
    # the lane model's parameters at 25 C, then training
    params = lane.work / f"lane_model_{lane.corner}.json"
    write_params(params, m25, lane.corner, math.hypot(snoise[25.0], dc[25.0]["noise_afe"]))
    # and at each temperature, slicer noise from the nearest clocked one; the
    # corner's is the model the logic tracks on in RUN
    at_temp = {T: lane.work / f"lane_model_{lane.corner}_{tag(T)}.json" for T in temps}
    for T in temps:
        near = min(clocked, key=lambda c: abs(c - T))
        write_params(at_temp[T], models[T], lane.corner, math.hypot(snoise[near], dc[T]["noise_afe"]),
                     zero_25=m25.zero)
    if params_out:
        Path(params_out).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(params, params_out)
        print(f"note: lane model parameters written to {params_out}", flush=True)
    print(f"blocks: training through the logic at 25 C, then tracking at {tc:g} C", flush=True)
    codes, trims, trained = train_codes(params, phase, lane.work, m25, out, track_path=at_temp[tc])
    print("blocks: the model's eyes, SER and bathtub with the codes", flush=True)
    for name in DAC:
        out(f"code_{name}", codes[name])
    for i, t in enumerate(trims):
        out(f"trim_{i}", t)
    # the model at the corner's temperature and at the other end(s), 25 C codes
    for T in [tc] + [e for e in ends if e != tc]:
        m = models[T]
        th = slicer_thresholds(m.dac, codes, trims, m.trim_step)
        e = m.eyes(phase, th)
        suffix = "" if T == tc else f"_{tag(T)}"
        if m.note != "clocked pulse":
            print(f"note: model at {T:g} C from the {m.note}", flush=True)
        out(f"model_eye_min{suffix}_mv", min(e["margins"]) * 1e3)
        out(f"model_pattern_eye_min{suffix}_mv", min(e["heights"]) * 1e3)
        out(f"model_level_ratio{suffix}", e["ratio"])
        if T == tc:
            for j in range(3):
                out(f"model_eye_{j}_mv", e["margins"][j] * 1e3)
            model_c = e
    gain = mc.midband_gain()
    out("midband_gain_db", 20 * math.log10(gain))
    # the equaliser's form fitted to the AFE (pad to slicer) at the corner's temperature,
    # beside the lane model's own opening over its ideal eye (2/3 of the main cursor)
    f_ac, h_ac, hp_ac = dc[tc]["ac"]
    equaliser.print_whole(equaliser.figures(f_ac, h_ac / hp_ac), prefix="equaliser_")
    e_c = mc.eyes(phase)
    c0 = float(e_c["c"][e_c["ks"] == 0][0])
    out("model_prbs7q_opening_ratio", min(e_c["heights"]) / (2 * c0 / 3))
    t_s = mc.instant(phase)
    th_c = slicer_thresholds(mc.dac, codes, trims, mc.trim_step)
    th3 = (th_c[0], th_c[4], th_c[8])
    tail_figures(mc, phase, pulses[min(clocked, key=lambda c: abs(c - tc))]["beyond"], out)
    preamble_figures(mc, phase, th_c, out)
    s_spec = link.ser(mc.t, mc.p, UI, t_s, th3, NOISE_PAD * gain, RJ, mc.f)
    s_meas = link.ser(mc.t, mc.p, UI, t_s, th3, noise[tc], RJ, mc.f)
    out("noise_total_mv", noise[tc] * 1e3)
    out("ser_log10", math.log10(max(s_spec, 1e-300)))
    out("ser_measured_log10", math.log10(max(s_meas, 1e-300)))
    # each phase at its own slicers' thresholds, measured noise (DR-36)
    triples = [(th_c[p], th_c[4 + p], th_c[8 + p]) for p in range(4)]
    s_of = {tr: link.ser(mc.t, mc.p, UI, t_s, tr, noise[tc], RJ, mc.f) for tr in set(triples)}
    s_phase = [s_of[tr] for tr in triples]
    for p, sp in enumerate(s_phase):
        out(f"ser_thresholds_ph{p}_log10", math.log10(max(sp, 1e-300)))
    out("ser_thresholds_log10", math.log10(max(max(s_phase), 1e-300)))
    # the bathtub is only plotted: 4 ps a point (its default 2 ps doubles the cost, not the picture)
    d, s = link.bathtub(mc.t, mc.p, UI, t_s, th3, [NOISE_PAD * gain, noise[tc]], RJ, mc.f, step=4e-12)
    curves = [("1 mV rms at the pad", d, s[0]), (f"measured noise, {noise[tc] * 1e3:.2f} mV rms", d, s[1])]
    paths = [lane.work / "bathtub.png"]
    if plots_to_doc:
        paths.append(ROOT / "doc" / "plots" / f"bathtub_{lane.corner}.png")
    plots.bathtub(paths, lane.corner, tc, UI, curves)
    plots.pulses(lane.work / "pulse.png", lane.corner,
                 [(f"{T:g} C" + ("" if T in pulses else ", 25 C pulse scaled by the ac ratio"),
                   models[T].t, models[T].p) for T in temps], decks.PULSE_CLOCKED)
    t_pad = measure.pulse_arrival(mc.t, mc.ppad)
    out("pad_arrival_ps", t_pad * 1e12)
    return dict(phase=phase, codes=codes, trims=trims, trained=trained, model=mc, t_pad=t_pad,
                thresholds=th_c, model_eye=model_c)
