"""The lane benches of lilpamrx (the architecture, section 4).

    python3 bench/lane.py blocks     # under `signoff sim|run`
    python3 bench/lane.py lane

`blocks`, at the corner's process and supply:
  1. the DAC transfers (every code, DC, on the whole lane);
  2. the clock path: bench phase to the slicers' clock, and the kickback;
  3. the pulse response from the far end through the channel and the AFE to
     the slicer inputs, at 25 C (training) and at the corner's temperature;
  4. the level map and PHASE from the pattern eye of the 25 C pulse response
     (DR-4), thresholds at the midpoints converted to DAC codes through the
     measured transfers; it stops with an error when L3 + ISI exceeds 300 mV
     or a midpoint leaves its DAC's range (DR-1);
  5. the model: pattern eye and statistical-eye symbol error rate at the
     corner's temperature with the 25 C codes.
`lane` does all of that again (benches share nothing), then runs the whole
transistor lane at the corner's temperature with those codes, carrying
PRBS7Q from the bench source through the channel, and feeds the 13 SR
outputs to the logic's retimer, Gray decoder and checker under Verilator.

Every ngspice run reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST; a failed run or
a figure that cannot be measured ends the script with a non-zero exit and a
message. Until the logic trains (a later issue), trims stay at zero and the
thresholds are the 25 C midpoints found here; the logic's sequencer does not
exist yet, so the checker's `run` input is held high after reset.

--behavioural (outside sign-off only) swaps the cells for the ideal
stand-ins of lane/behavioural/ and uses the design-time header.
"""
import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.ngspice import CORNERS, SimError, dev_header, read_wrdata, run_deck, signoff_inputs  # noqa: E402
from bench import prbs  # noqa: E402
from model import stateye  # noqa: E402

UI = 800e-12               # 1.25 GBd
TQ = 4 * UI                # quarter-rate clock period, 312.5 MHz
PHASE_STEP = 25e-12        # PHASE[4:0] moves every phase by PHASE * 25 ps
SRC_AMP = 0.8              # open-circuit zero-to-peak of L3 (1.6 Vppd open, 800 mVppd matched)
SRC_CM = 0.95              # far-end common mode, nominal
FAR_CM_RANGE = (0.92, 0.98)  # far-end common mode: the interface limit (datasheet)
SRC_EDGE = 80e-12          # source edges
T_START = 2e-9             # source and bench clocks start here (bias settled from the op point)
L3_ISI_MAX = 0.300         # DR-1 guard: L3 + ISI at the slicer
DAC = {                    # name: (bits, lsb V, offset in codes), threshold = (code - offset) * lsb
    "hi": (5, 8e-3, 0.0), "lo": (5, 8e-3, 0.0), "mid": (5, 4e-3, 15.5), "roam": (6, 10e-3, 31.5)}
N_PREAMBLE = 32            # symbols before the checked ones: reset, retime pipeline, checker seeding
N_CHECKED = 136            # at least 127 checked, with room for the pipeline's tail
NOISE_PAD = 1e-3           # model: input-referred noise, V rms at the pad (specification, ser_model)
RJ = 8e-12                 # model: random jitter, s rms
TSTEP = 20e-12             # transient print step, and so ngspice's largest time step (10 ps moved the eyes by < 0.3 mV at tt)


class BenchError(RuntimeError):
    pass


def die(msg):
    print(f"lane.py: error: {msg}", file=sys.stderr)
    sys.exit(1)


# --------------------------------------------------------------------------- decks
class Lane:
    """Builds and runs the lane's decks at one corner."""

    def __init__(self, behavioural, workdir):
        self.behavioural = behavioural
        self.work = Path(workdir).resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        if behavioural:
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            c = CORNERS[self.corner]
            self.vdd, self.temp = c["vdd"], c["temp"]
            hdr = self.work / "header.spice"
            hdr.write_text(dev_header(self.corner))
            self.header = hdr
            self.cells = sorted((ROOT / "lane" / "behavioural").glob("*.sp"))
        else:
            self.header, netlist = signoff_inputs()
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            try:
                self.vdd = float(os.environ["SIGNOFF_VDD"])
                self.temp = float(os.environ["SIGNOFF_TEMP"])
            except (KeyError, ValueError):
                raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP missing or not a number")
            self.cells = [netlist]
        self.levels = [ROOT / "lane" / f for f in ("afe.sp", "slicers.sp", "lane.sp")]
        if behavioural and os.environ.get("LANE_LEVELS_DIR"):
            # outside sign-off only: level files of that folder stand in for lane/'s
            d = Path(os.environ["LANE_LEVELS_DIR"]).resolve()
            self.levels = [d / f.name if (d / f.name).is_file() else f for f in self.levels]
        self.channel = ROOT / "channel" / "channel.sp"
        for f in self.levels + [self.channel]:
            if not f.is_file():
                raise BenchError(f"{f} is missing")

    def deck(self, title, body, control, temp=None):
        inc = "\n".join(f".include {f}" for f in [self.header] + self.cells + self.levels + [self.channel])
        opt = f"option temp={temp}\n" if temp is not None else ""
        return (f"* lilpamrx {title}, corner {self.corner}\n{inc}\n"
                f".param vdd_n={self.vdd}\n{body}\n.control\n{opt}{control}\n.endc\n.end\n")

    def run(self, name, title, body, control, temp=None):
        try:
            return run_deck(self.deck(title, body, control, temp), self.work / name, name=name)
        except SimError as e:
            raise BenchError(str(e))

    # ------------------------------------------------------------ lane instance
    def lane_instance(self, codes, zero=0, trims=None):
        """The lane subcircuit with its code, zero and trim inputs tied by sources."""
        v = self.vdd
        # The supply node is vddl, not vdd: see lane/lane.sp's ports.
        lines = ["Vdd vddl 0 {vdd_n}", "Ven en 0 {vdd_n}"]
        ports = []
        for name in ("hi", "lo", "mid", "roam"):
            bits = DAC[name][0]
            for b in range(bits - 1, -1, -1):
                lines.append(f"V{name}{b} {name}{b} 0 {v if (codes[name] >> b) & 1 else 0}")
                ports.append(f"{name}{b}")
        lines.append(f"Vzero zero 0 {v if zero else 0}")
        ports.append("zero")
        trims = trims or [0] * 13
        for i in range(13):
            for b in range(5, -1, -1):
                lines.append(f"Vt{i}_{b} t{i}_{b} 0 {v if (trims[i] >> b) & 1 else 0}")
                ports.append(f"t{i}_{b}")
        srs = [f"sr{i}" for i in range(13)]
        inst = ["Xl padp padn ph0 ph1 ph2 ph3 en"] + [f"+ {p}" for p in ports] + [f"+ {' '.join(srs)} vddl 0 lane"]
        return "\n".join(lines + inst)

    def source(self, pwl_diff, cm=SRC_CM):
        """Ground-referenced far-end source: common mode cm, 2 x 50 ohm, open-circuit diff pwl."""
        pts_p = " ".join(f"{t:.4e} {cm + v / 2:.5f}" for t, v in pwl_diff)
        pts_n = " ".join(f"{t:.4e} {cm - v / 2:.5f}" for t, v in pwl_diff)
        return "\n".join([f"Vsp sp 0 PWL({pts_p})", f"Vsn sn 0 PWL({pts_n})",
                          "Rsp sp ap 50", "Rsn sn an 50", "Xch ap an padp padn channel"])

    def clocks(self, phase, run=True):
        v = self.vdd
        out = []
        for p in range(4):
            if run:
                td = T_START + phase * PHASE_STEP + p * UI
                out.append(f"Vph{p} ph{p} 0 PULSE(0 {v} {td:.4e} 30p 30p {TQ / 2 - 30e-12:.4e} {TQ:.4e})")
            else:
                out.append(f"Vph{p} ph{p} 0 0")
        return "\n".join(out)


# --------------------------------------------------------------------------- blocks
DAC_CODES = (0, 1, 8, 15, 16, 24, 31, 32, 48, 62, 63)   # measured codes (5-bit DACs: those < 32)


def dac_transfers(lane):
    """outp - outn of every DAC: operating points of the AFE with its bias and
    the four DACs at DAC_CODES (the slicers' reference pins draw no DC
    current, so the DAC outputs are the thresholds at the slicer inputs). The
    transfer at every code is the least-squares line through those points;
    the largest distance of a measured point from it is printed as the INL."""
    v = lane.vdd
    lines = ["Vdd vddl 0 {vdd_n}", "Ven en 0 {vdd_n}", "Vzero zero 0 0",
             f"Vsp sp 0 {SRC_CM}", f"Vsn sn 0 {SRC_CM}", "Rsp sp padp 50", "Rsn sn padn 50",
             "Xafe padp padn ainp ainn iref icm en vddl 0 afe"]
    for name, cell in (("hi", "dac_outer"), ("lo", "dac_outer"), ("mid", "dac_mid"), ("roam", "dac_roam")):
        bits = DAC[name][0]
        pins = " ".join(f"{name}{b}" for b in range(bits - 1, -1, -1))
        lines += [f"V{name}{b} {name}{b} 0 0" for b in range(bits)]
        lines.append(f"Xd{name} {pins} zero vddl 0 iref icm {name}p {name}n {cell}")
    ctl = []
    for code in DAC_CODES:
        for name, (bits, _, _) in DAC.items():
            if code < (1 << bits):
                ctl += [f"alter @v{name}{b}[dc] = {v if (code >> b) & 1 else 0}" for b in range(bits)]
        ctl.append("op")
        for name, (bits, _, _) in DAC.items():
            if code < (1 << bits):
                ctl += [f"let d_{name}_{code} = v({name}p) - v({name}n)", f"print d_{name}_{code}"]
    ctl += [f"alter @vzero[dc] = {v}", "op"]
    for name in DAC:
        ctl += [f"let z_{name} = v({name}p) - v({name}n)", f"print z_{name}"]
    ctl += ["let cm_hi = (v(hip) + v(hin))/2", "let cm_afe = (v(ainp) + v(ainn))/2",
            "print cm_hi cm_afe"]
    figs = lane.run("dac", "DAC transfers", "\n".join(lines), "\n".join(ctl), temp=25)
    tr, inl = {}, {}
    for name, (bits, lsb, _) in DAC.items():
        codes = [c for c in DAC_CODES if c < (1 << bits)]
        pts = []
        for c in codes:
            key = f"d_{name}_{c}"
            if key not in figs:
                raise BenchError(f"DAC transfer: {key} was not measured")
            pts.append(figs[key])
        fit = np.polyfit(codes, pts, 1)
        tr[name] = np.polyval(fit, np.arange(1 << bits))
        inl[name] = float(np.max(np.abs(np.polyval(fit, codes) - pts)) / lsb)
    for key in [f"z_{n}" for n in DAC] + ["cm_hi", "cm_afe"]:
        if key not in figs:
            raise BenchError(f"DAC transfer: {key} was not measured")
    return tr, inl, figs


def far_end_cm(lane):
    """Pad common mode with the far end's common mode at each end of its
    interface range (the second review, case 5), quiet line, at the corner."""
    codes = {"hi": 0, "lo": 0, "mid": 16, "roam": 32}
    pads = []
    for k, cm in enumerate(FAR_CM_RANGE):
        body = "\n".join([lane.lane_instance(codes), lane.source([(0, 0)], cm=cm),
                          lane.clocks(0, run=False)])
        ctl = "op\nlet pad_cm = (v(padp) + v(padn))/2\nprint pad_cm"
        figs = lane.run(f"farcm{k}", f"far-end common mode {cm} V", body, ctl)
        if "pad_cm" not in figs:
            raise BenchError(f"far-end common mode {cm} V: pad_cm was not measured")
        pads.append(figs["pad_cm"])
    return pads


def pulse_response(lane, temp, name):
    """Slicer-input response to one L3 symbol at the far end, clocks held low."""
    t_p = T_START
    e = SRC_EDGE
    pwl = [(0, 0), (t_p, 0), (t_p + e, SRC_AMP), (t_p + UI, SRC_AMP), (t_p + UI + e, 0), (t_p + 16e-9, 0)]
    codes = {"hi": 0, "lo": 0, "mid": 16, "roam": 32}
    body = "\n".join([lane.lane_instance(codes), lane.source(pwl), lane.clocks(0, run=False)])
    ctl = f"""tran {TSTEP:.3e} {t_p + 14e-9:.4e}
let vs = v(xl.ainp) - v(xl.ainn)
let vpad = v(padp) - v(padn)
wrdata {name}.txt vs vpad
let done = 1
print done"""
    figs = lane.run(name, f"pulse response at {temp} C", body, ctl, temp=temp)
    if figs.get("done") != 1:
        raise BenchError(f"{name}: transient did not finish")
    t, (vs, vpad) = read_wrdata(lane.work / name / f"{name}.txt")
    base = np.interp(t_p - 0.1e-9, t, vs)
    base_pad = np.interp(t_p - 0.1e-9, t, vpad)
    grid = np.arange(0, 14e-9, 1e-12)
    p = np.interp(t_p + grid, t, vs) - base
    ppad = np.interp(t_p + grid, t, vpad) - base_pad
    return grid, p, ppad    # per unit symbol a = +1 (L3)


def clock_path(lane):
    """Bench phase to slicer clock delay (50% to 50%), and the kickback seen at
    the slicer inputs with a quiet input."""
    codes = {"hi": 16, "lo": 16, "mid": 16, "roam": 32}
    body = "\n".join([lane.lane_instance(codes), lane.source([(0, 0)]), lane.clocks(0, run=True)])
    h = lane.vdd / 2
    t_end = T_START + 2 * TQ + UI
    ctl = f"""tran {TSTEP:.3e} {t_end:.4e}
meas tran d_clk trig v(ph0) val={h} rise=2 targ v(xl.xsl.ck0) val={h} rise=2
let vs = v(xl.ainp) - v(xl.ainn)
meas tran kick_pp pp vs from={T_START + TQ:.4e} to={t_end:.4e}
print d_clk kick_pp"""
    figs = lane.run("clock", "clock path", body, ctl)
    for k in ("d_clk", "kick_pp"):
        if k not in figs:
            raise BenchError(f"clock path: {k} was not measured")
    return figs["d_clk"], figs["kick_pp"]


def level_plan(t, p, d_clk, pattern):
    """PHASE from the pattern eye (DR-4), level map and midpoints at it."""
    t_pk = stateye.main_cursor_time(t, p)
    t0 = t_pk - UI / 2                     # the main cursor's UI: tau in [0, UI) centred on the peak
    best = None
    sweep = []
    for phase in range(32):
        tau = (phase * PHASE_STEP + d_clk - t0) % UI
        ks, c = stateye.cursors(t, p, UI, t0, tau)
        heights, means, _ = stateye.pattern_eye(ks, c, pattern)
        sweep.append((phase, tau, min(heights)))
        if best is None or min(heights) > best[2]:
            best = (phase, tau, min(heights), heights, means, ks, c)
    phase, tau, hmin, heights, means, ks, c = best
    return dict(phase=phase, tau=tau, t0=t0, heights=heights, means=means, ks=ks, cursors=c, sweep=sweep)


def choose_codes(means, transfers):
    """Thresholds at the midpoints of the level map, as the DAC codes whose
    measured outputs lie nearest; a midpoint beyond a DAC's range is an error."""
    m = means
    targets = {"hi": (m[2] + m[3]) / 2, "lo": -(m[0] + m[1]) / 2, "mid": (m[1] + m[2]) / 2,
               "roam": m[3]}           # the roaming slicer rests on L3 until the logic walks it
    codes, actual = {}, {}
    for name, target in targets.items():
        tr = transfers[name]
        lo, hi = min(tr[0], tr[-1]), max(tr[0], tr[-1])
        if name != "roam" and not (lo <= target <= hi):
            raise BenchError(f"midpoint {name} = {target * 1e3:.1f} mV is outside its DAC's range "
                             f"{lo * 1e3:.1f}..{hi * 1e3:.1f} mV (DR-1)")
        code = int(np.argmin(np.abs(tr - target)))
        codes[name] = code
        actual[name] = float(tr[code])
    return codes, targets, actual


def blocks(lane, out):
    """Everything `blocks` measures; prints its figures and returns the plan."""
    transfers, inl, dfigs = dac_transfers(lane)
    d_clk, kick = clock_path(lane)
    pad_cm = far_end_cm(lane)
    out("pad_cm_min_v", min(pad_cm))
    out("pad_cm_max_v", max(pad_cm))
    t, p25, ppad25 = pulse_response(lane, 25, "pulse25")
    t, pc, ppadc = pulse_response(lane, lane.temp, "pulsec")
    pattern = prbs.prbs7q_symbols(127)
    plan = level_plan(t, p25, d_clk, pattern)
    c = plan["cursors"]
    ks = plan["ks"]
    l3 = float(c[ks == 0][0])
    isi = float(np.sum(np.abs(c[ks != 0])))
    out("l3_mv", l3 * 1e3)
    out("isi_mv", isi * 1e3)
    out("phase", plan["phase"])
    out("d_clk_ps", d_clk * 1e12)
    out("kickback_pp_mv", kick * 1e3)
    for j, h in enumerate(plan["heights"]):
        out(f"eye25_{j}_mv", h * 1e3)
    for j, mv in enumerate(plan["means"]):
        out(f"level25_{j}_mv", mv * 1e3)
    if l3 + isi > L3_ISI_MAX:
        raise BenchError(f"L3 + ISI = {(l3 + isi) * 1e3:.1f} mV at the slicer exceeds "
                         f"{L3_ISI_MAX * 1e3:.0f} mV (DR-1)")
    codes, targets, actual = choose_codes(plan["means"], transfers)
    for name in ("hi", "mid", "lo"):
        out(f"midpoint_{name}_mv", targets[name] * 1e3)
        out(f"code_{name}", codes[name])
        out(f"threshold_{name}_mv", actual[name] * 1e3)
    out("code_roam", codes["roam"])
    for name, (bits, lsb, off) in DAC.items():
        tr = transfers[name]
        fit = np.polyfit(np.arange(len(tr)), tr, 1)
        out(f"dac_{name}_lsb_mv", fit[0] * 1e3)
        out(f"dac_{name}_zero_mv", dfigs[f"z_{name}"] * 1e3)
        out(f"dac_{name}_inl_lsb", inl[name])
    out("dac_cm_v", dfigs["cm_hi"])
    out("afe_cm_v", dfigs["cm_afe"])
    # The model at the corner's temperature with the 25 C codes.
    tau = plan["tau"]
    t0c = plan["t0"]
    ks_c, c_c = stateye.cursors(t, pc, UI, t0c, tau)
    hc, mc, _ = stateye.pattern_eye(ks_c, c_c, pattern)
    gain_mid = midband_gain(t, pc, ppadc)
    th = (-actual["lo"], actual["mid"], actual["hi"])
    ser = stateye.ser(t, pc, UI, t0c, tau, th, NOISE_PAD * gain_mid, RJ)
    out("model_eye_min_mv", min(hc) * 1e3)
    out("midband_gain_db", 20 * math.log10(gain_mid))
    out("ser_log10", math.log10(max(ser, 1e-300)))
    # Pad delay: the pad pulse's 50% point after the source's 50% point.
    half = np.nonzero(ppadc >= 0.5 * ppadc.max())[0]
    if len(half) == 0:
        raise BenchError("no pulse at the pad: pad delay unmeasured")
    d_pad = float(t[half[0]]) - SRC_EDGE / 2
    out("pad_delay_ps", d_pad * 1e12)
    plot_pulse(lane, t, p25, pc)
    return dict(d_pad=d_pad, plan=plan, codes=codes, thresholds=th, d_clk=d_clk, t=t, pc=pc, pattern=pattern,
                model_heights=hc, model_means=mc)


def midband_gain(t, p, ppad):
    """|v(slicer)/v(pad)| at 312.5 MHz from the two pulse responses."""
    f = 1 / TQ
    dt = t[1] - t[0]
    w = np.exp(-2j * np.pi * f * t)
    return abs(np.sum(p * w) * dt) / abs(np.sum(ppad * w) * dt)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_pulse(lane, t, p25, pc):
    """Both pulse responses at the slicer inputs, into the run folder."""
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(t * 1e9, p25 * 1e3, label="25 C")
    ax.plot(t * 1e9, pc * 1e3, label=f"{lane.temp:g} C")
    ax.set_xlabel("ns after the source pulse")
    ax.set_ylabel("mV at the slicer inputs")
    ax.set_title(f"pulse response, one L3 symbol, {lane.corner}")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(lane.work / "pulse.png", dpi=90)
    plt.close(fig)


def plot_eye(lane, t, vs, ts, sym, thresholds):
    """The eye at the slicer inputs: two UI of the transient, folded on the
    sampling instants, with the thresholds."""
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    grid = np.linspace(-UI, UI, 161)
    colours = ["#1f77b4", "#2ca02c", "#ff7f0e", "#d62728"]
    for tc, lv in zip(ts, sym):
        ax.plot(grid * 1e12, np.interp(tc + grid, t, vs) * 1e3, color=colours[lv], lw=0.4, alpha=0.5)
    for th in thresholds:
        ax.axhline(th * 1e3, color="k", lw=0.6, ls="--")
    ax.axvline(0, color="grey", lw=0.6)
    ax.set_xlabel("ps from the sampling instant")
    ax.set_ylabel("mV, slicer inputs (differential)")
    ax.set_title(f"eye at the slicer inputs, {lane.corner}, PRBS7Q, transistors", fontsize=9)
    fig.tight_layout()
    fig.savefig(lane.work / "eye.png", dpi=80)
    plt.close(fig)


# --------------------------------------------------------------------------- lane
def lane_transient(lane, plan, codes):
    n_sym = N_PREAMBLE + N_CHECKED + 8
    pattern = prbs.prbs7q_symbols(n_sym)
    levels = stateye.LEVELS[np.asarray(pattern)] * SRC_AMP
    pwl = [(0, 0), (T_START, 0)]
    prev = 0.0
    for n, lv in enumerate(levels):
        ts = T_START + n * UI
        if n:
            pwl.append((ts, prev))           # hold the previous symbol up to the edge
        pwl.append((ts + SRC_EDGE, lv))
        prev = lv
    t_end = T_START + n_sym * UI + 4e-9
    body = "\n".join([lane.lane_instance(codes), lane.source(pwl), lane.clocks(plan["phase"], run=True)])
    srs = " ".join(f"v(sr{i})" for i in range(13))
    ctl = f"""save v(padp) v(padn) v(xl.ainp) v(xl.ainn) {srs} i(vdd) v(ph0)
tran {TSTEP:.3e} {t_end:.4e}
let vs = v(xl.ainp) - v(xl.ainn)
let vpad = v(padp) - v(padn)
let idd = -i(vdd)
wrdata lane.txt vs vpad idd {srs}
let done = 1
print done"""
    figs = lane.run("lane", "whole lane, PRBS7Q", body, ctl)
    if figs.get("done") != 1:
        raise BenchError("lane transient did not finish")
    t, cols = read_wrdata(lane.work / "lane" / "lane.txt")
    return pattern, t, cols


def analyse_lane(lane, plan, blk, pattern, t, cols, out):
    vs, vpad, idd = cols[0], cols[1], cols[2]
    srs = cols[3:]
    phase = plan["phase"]
    d_clk = blk["d_clk"]
    t0 = plan["t0"]
    # Sampling instants: every phase edge plus the clock path's delay.
    edges = []
    k = 0
    while True:
        base = T_START + phase * PHASE_STEP + k * TQ
        if base > t[-1] - TQ:
            break
        for p in range(4):
            edges.append(base + p * UI)
        k += 1
    edges = np.array(edges)
    ts = edges + d_clk
    n_idx = np.floor((ts - T_START - t0) / UI).astype(int)
    ok = (n_idx >= N_PREAMBLE // 2) & (n_idx < len(pattern))
    v_at = np.interp(ts[ok], t, vs)
    sym = np.asarray(pattern)[n_idx[ok]]
    heights = [float(v_at[sym == j + 1].min() - v_at[sym == j].max()) for j in range(3)]
    means = [float(v_at[sym == j].mean()) for j in range(4)]
    spacing = np.diff(means)
    out("eye_height_min_mv", min(heights) * 1e3)
    for j, h in enumerate(heights):
        out(f"eye_{j}_mv", h * 1e3)
    out("level_ratio", float(spacing.min() / spacing.max()))
    out("lane_l3_mv", means[3] * 1e3)
    # Middle-eye width at the middle threshold: the UI fraction around the
    # sampling instant where the middle eye is open at that threshold.
    th_mid = blk["thresholds"][1]
    taus = np.arange(-UI / 2, UI / 2, 5e-12)
    open_ = []
    for dt in taus:
        v = np.interp(ts[ok] + dt, t, vs)
        open_.append(v[sym >= 2].min() > th_mid and v[sym <= 1].max() < th_mid)
    open_ = np.array(open_)
    centre = len(taus) // 2
    width = 0
    if open_[centre]:
        lo = centre
        while lo > 0 and open_[lo - 1]:
            lo -= 1
        hi = centre
        while hi < len(taus) - 1 and open_[hi + 1]:
            hi += 1
        width = (hi - lo + 1) * 5e-12
    out("mid_eye_width_ui", width / UI)
    plot_eye(lane, t, vs, ts[ok], sym, blk["thresholds"])
    # Energy over the checked stretch.
    sel = (t > T_START + N_PREAMBLE * UI) & (t < T_START + (N_PREAMBLE + N_CHECKED) * UI)
    p_avg = float(np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0])) * lane.vdd
    out("power_mw", p_avg * 1e3)
    out("energy_pj_per_bit", p_avg / 2.5e9 * 1e12)
    # The model against the transistors on the smallest eye height.
    model = min(blk["model_heights"])
    trans = min(heights)
    out("model_error_pct", abs(model - trans) / abs(trans) * 100 if trans != 0 else 1e3)
    return srs


def run_rtl(lane, t, srs, blk, pattern, out):
    """Feed the 13 SR outputs to the retimer, Gray decoder and checker."""
    from bench import rtl_harness
    d_pad = blk["d_pad"]
    try:
        return rtl_harness.run(lane.work / "rtl", t, srs, lane.vdd, blk["plan"]["phase"], pattern,
                               T_START, UI, PHASE_STEP, lambda n: T_START + n * UI + d_pad, out)
    except RuntimeError as e:
        raise BenchError(str(e))


# --------------------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description="lilpamrx lane benches")
    ap.add_argument("bench", choices=["blocks", "lane"])
    ap.add_argument("--behavioural", action="store_true",
                    help="ideal stand-ins of lane/behavioural/ (outside sign-off only)")
    ap.add_argument("--work", default=None, help="run folder (default $SIGNOFF_DIR or build/lane)")
    a = ap.parse_args()
    work = Path(a.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / a.bench)

    def out(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        lane = Lane(a.behavioural, work)
        print(f"note: corner {lane.corner}, {lane.vdd} V, {lane.temp:g} C; "
              f"{'behavioural stand-ins' if a.behavioural else 'transistor cells'}", flush=True)
        blk = blocks(lane, out)
        if a.bench == "lane":
            pattern, t, cols = lane_transient(lane, blk["plan"], blk["codes"])
            srs = analyse_lane(lane, blk["plan"], blk, pattern, t, cols, out)
            run_rtl(lane, t, srs, blk, pattern, out)
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)
        out("cpu_s", ru.ru_utime + ru.ru_stime)
    except (BenchError, SimError) as e:
        die(str(e))
    except subprocess.CalledProcessError as e:
        die(f"{e.cmd[0]} failed with exit {e.returncode}")


if __name__ == "__main__":
    main()
