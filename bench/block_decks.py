"""The decks of `blocks`: what the lane model is built from, at the corner.

dc_deck      DAC transfers (every code); without the DACs, the AFE's DC
             transfer, small-signal transfer (ac), output noise (.noise) and
             pad common mode
pulse        clocked pulse response, kickback removed by a quiet period
tail         unclocked pulse response of the lane without slicers and DACs
pattern      full-swing PRBS7Q response of the lane without slicers and DACs
slicer_deck  effective sampling instant and trim step of one slicer
slicer_noise the slicer deck method of bench/decks/slicer_noise.sp
"""
import re

import numpy as np

from bench import prbs
from bench.decks_lane import (DAC, FAR_CM_RANGE, SRC_AMP, SRC_EDGE, T_CLK0, T_SRC, TQ, TSTEP, UI,
                              BenchError, CLK_EDGE, CLK_R, ROOT, symbol_pwl)
from bench.ngspice import read_wrdata
from model.link import LEVELS

V_SWEEP = 1.2             # far-end DC sweep, +- V open-circuit differential (L3 + ISI at the slicer with margin)
PULSE_A = 1.0 / 3.0       # pulse symbol: L2; the response is scaled by 3 (near-linear, DR-20)
PULSE_LEN = 80 * UI       # pulse axis kept (DR-34: at least 80 UI)
PULSE_CLOCKED = 8 * UI    # of it clocked, the unclocked tail beyond (DR-45): with the slicers' dip taken out,
                          # 8 against 16 UI moves the model's eyes <= 0.1 mV (CI waveforms of c20def4)
SPLICE_FADE = 4 * UI      # the tail takes over across the clocked window's last 4 UI
TAIL_BEYOND = 20 * UI     # the unclocked tail run past PULSE_LEN: what the pulse leaves out
PATTERN_SYMBOLS = 160     # one PRBS7Q period after 24 cursors of history, and a margin
PATTERN_SMALL = 0.1       # linear reference of the pattern response (the ac transfer differs from
                          # the transient by 3 % at the peak: same deck, same time steps instead)
QUIET_CODES = {"hi": 31, "lo": 31, "mid": 0, "roam": 63}   # no slicer changes its decision during a pulse
STEP_A = 10e-3            # timing step, -A..+A differential at the slicer pins
TRIM_TEST = 16            # trim magnitude of the trim-step measurement


def dc_deck(lane, temps):
    """DC, ac and noise of the quiet lane (no slicer bank, clocks low) at each
    temperature, in two runs: the DACs' operating points on lane_quiet, the
    AFE's sweep, ac and noise on lane_afe (no DACs). DAC transfers at 25 C by
    superposition of the bits: code 0 and each bit alone, every code as their
    sum (the DC sweep over codes takes gmin stepping at every code in these
    DACs); the full code beside the sum is printed as the superposition
    error. At other temperatures the 25 C transfer is scaled to that
    temperature's code 0 and full code."""
    v = lane.vdd
    bits = {name: DAC[name][0] for name in DAC}
    body = "\n".join([lane.lane_instance(None, subckt="lane_quiet"), lane.dc_source(),
                      lane.clocks(0, run=False)]
                     + [f"V{name}{b} {name}{b} 0 0" for name in DAC for b in range(bits[name])])

    def set_code(code):
        return [f"alter v{name}{b} dc = {v if (code(name) >> b) & 1 else 0}"
                for name in DAC for b in range(bits[name])]

    def dac_print(tag):
        return [f"let {name}{tag} = v(xl.{name}p) - v(xl.{name}n)" for name in DAC] + \
               ["print " + " ".join(f"{name}{tag}" for name in DAC)]

    # DAC operating points on the lane without slicers (lane_quiet)
    ctl = []
    for k, temp in enumerate(temps):
        ctl += [f"option temp={temp}"] + set_code(lambda n: 0) + [
            "op",
            f"let cmafe{k} = (v(xl.ainp) + v(xl.ainn))/2", f"print cmafe{k}",
            f"let cmdac{k} = (v(xl.hip) + v(xl.hin) + v(xl.midp) + v(xl.midn))/4", f"print cmdac{k}",
            f"let iddq{k} = -i(vdd)", f"print iddq{k}"] + dac_print(f"c0t{k}")
        ctl += set_code(lambda n: (1 << bits[n]) - 1) + ["op"] + dac_print(f"cft{k}")
        if temp == 25.0:
            for b in range(6):
                ctl += set_code(lambda n, b=b: (1 << b) if b < bits[n] else 0) + ["op"] + dac_print(f"b{b}t{k}")
            ctl += set_code(lambda n: 0) + [f"alter vzero dc = {v}", "op"] + dac_print(f"zt{k}") + \
                ["alter vzero dc = 0"]
    figs = lane.run("dc", "DAC operating points", body, "\n".join(ctl), lane="quiet")
    # the AFE's sweep, ac and noise on the lane without slicers and DACs (lane_afe):
    # nothing of the DACs reaches ainp, ainn or the pads
    body = "\n".join([lane.lane_instance({name: 0 for name in DAC}, subckt="lane_afe"), lane.dc_source(),
                      lane.clocks(0, run=False)])
    ctl = ["option sparse"]     # KLU breaks .noise (kit notes)
    for k, temp in enumerate(temps):
        ctl += [f"option temp={temp}",
                f"dc vd {-V_SWEEP} {V_SWEEP} 0.1",
                "let y = v(xl.ainp) - v(xl.ainn)", f"wrdata afe{k}.txt y",
                "ac dec 40 1e6 2e10",
                "let hr = real(v(xl.ainp) - v(xl.ainn))", "let hi = imag(v(xl.ainp) - v(xl.ainn))",
                "let pr = real(v(padp) - v(padn))", "let pim = imag(v(padp) - v(padn))",
                f"wrdata ac{k}.txt hr hi pr pim",
                "noise v(xl.ainp, xl.ainn) vd dec 20 1e6 2e10",
                f"let noise{k} = onoise_total", f"print noise{k}", "setplot const"]
    for k, cm in enumerate(FAR_CM_RANGE):
        ctl += [f"option temp={lane.temp}", f"alter vcm dc = {cm}", "op",
                f"let farcm{k} = (v(padp) + v(padn))/2", f"print farcm{k}"]
    figs.update(lane.run("afe", "AFE DC sweep, ac and noise", body, "\n".join(ctl), lane="afe"))
    folder = lane.work / "afe"

    def get(key, temp):
        if key not in figs:
            raise BenchError(f"DC deck at {temp} C: {key} not printed")
        return figs[key]
    k25 = temps.index(25.0)
    base = {}
    for name in DAC:
        c0 = get(f"{name}c0t{k25}", 25)
        w = [get(f"{name}b{b}t{k25}", 25) - c0 for b in range(bits[name])]
        base[name] = np.array([c0 + sum(w[b] for b in range(bits[name]) if (c >> b) & 1)
                               for c in range(1 << bits[name])])
    out = {}
    for k, temp in enumerate(temps):
        dac, sup = {}, {}
        for name in DAC:
            c0, cf = get(f"{name}c0t{k}", temp), get(f"{name}cft{k}", temp)
            b0, bf = base[name][0], base[name][-1]
            if temp == 25.0:
                dac[name] = base[name]
                sup[name] = cf - bf
            else:
                dac[name] = c0 + (base[name] - b0) * (cf - c0) / (bf - b0)
        vs, (y,) = read_wrdata(folder / f"afe{k}.txt")
        f, (hr, hi, pr, pim) = read_wrdata(folder / f"ac{k}.txt")
        out[temp] = dict(dac=dac, superposition=sup, afe=(vs, y), ac=(f, hr + 1j * hi, pr + 1j * pim),
                         cm_afe=get(f"cmafe{k}", temp), cm_dac=get(f"cmdac{k}", temp),
                         noise_afe=get(f"noise{k}", temp), iddq=get(f"iddq{k}", temp))
    out[25.0]["zero"] = {name: get(f"{name}zt{k25}", 25) for name in DAC}
    far = [get(f"farcm{k}", lane.temp) for k in range(len(FAR_CM_RANGE))]
    return out, far


def pulse_source(t_p):
    """One far-end symbol PULSE_A from t_p, zero otherwise."""
    pwl = symbol_pwl([PULSE_A], t0=t_p)
    pwl.append((t_p + UI, PULSE_A * SRC_AMP))
    pwl.append((t_p + UI + SRC_EDGE, 0.0))
    return pwl


def pulse_run(bench, name, what, body, t_end, **run):
    """One pulse transient of the Lane `bench` to t_end: time, slicer-input and pad differential voltages."""
    ctl = f"""save v(xl.ainp) v(xl.ainn) v(padp) v(padn)
tran {TSTEP:.3e} {t_end:.5e}
let vs = v(xl.ainp) - v(xl.ainn)
let vpad = v(padp) - v(padn)
wrdata {name}.txt vs vpad
let done = 1
print done"""
    figs = bench.run(name, what, body, ctl, **run)
    if figs.get("done") != 1:
        raise BenchError(f"{name}: transient did not finish")
    t, (vs, vpad) = read_wrdata(bench.work / name / f"{name}.txt")
    return t, vs, vpad


def pulse(lane, temp, name, length=PULSE_CLOCKED):
    """Slicer-input response to one far-end symbol a = +1 launched at t = 0,
    clocks running (PHASE 0), kickback removed by subtracting the quiet
    period before the launch (decisions do not change: QUIET_CODES); the
    first `length` of it. The evaluating slicers' dip in proportion to the
    node's voltage stays at PHASE 0's instants (clock0 + d_sample + j UI;
    bench/blocks.py, spliced)."""
    t_p = T_CLK0 + 2 * TQ                # one period to settle, one quiet period recorded
    body = "\n".join([lane.lane_instance(QUIET_CODES), lane.source(pulse_source(t_p)), lane.clocks(0)])
    t, vs, vpad = pulse_run(lane, name, f"clocked pulse response at {temp} C", body, t_p + length + 0.1e-9,
                            temp=temp)
    dt = 1e-12
    q = np.arange(t_p - TQ, t_p, dt)
    quiet = np.interp(q, t, vs)
    quiet_pad = np.interp(q, t, vpad)
    grid = np.arange(0, length, dt)
    idx = (np.round(grid / dt).astype(int)) % len(q)   # the quiet period, repeated
    p = (np.interp(t_p + grid, t, vs) - quiet[idx]) / PULSE_A
    ppad = (np.interp(t_p + grid, t, vpad) - quiet_pad[idx]) / PULSE_A
    return dict(t=grid, p=p, ppad=ppad, kick_pp=float(quiet.max() - quiet.min()), clock0=T_CLK0 - t_p)


def tail(lane, temp, name, length=PULSE_LEN + TAIL_BEYOND):
    """The pulse of `pulse` on the lane without its slicer bank and DACs
    (lane_afe), clocks held low: no kickback, 8 CPU-s for 100 UI at tt
    against 101 for 20 clocked UI, but its bank is a fixed capacitor
    (decks_lane.py), so it serves only beyond the clocked window."""
    t_p = T_SRC
    body = "\n".join([lane.lane_instance(QUIET_CODES, subckt="lane_afe"), lane.source(pulse_source(t_p)),
                      lane.clocks(0, run=False)])
    t_end = t_p + length + 0.1e-9
    t, vs, vpad = pulse_run(lane, name, f"unclocked pulse response at {temp} C, no slicers or DACs", body,
                            t_end, temp=temp, lane="afe")
    if t[-1] < t_end * 0.999:
        raise BenchError(f"{name}: time span short")
    dt = 1e-12
    rest = (t > t_p - 1e-9) & (t < t_p)  # the lane at rest before the launch
    grid = np.arange(0, length, dt)
    p = (np.interp(t_p + grid, t, vs) - vs[rest].mean()) / PULSE_A
    ppad = (np.interp(t_p + grid, t, vpad) - vpad[rest].mean()) / PULSE_A
    return dict(t=grid, p=p, ppad=ppad)


def pattern(lane, temp, name, scale=1.0, n_sym=PATTERN_SYMBOLS):
    """Slicer-input response of the lane without its slicer bank and DACs
    (lane_afe, bench/decks_lane.py) to PRBS7Q from T_SRC at `scale` times
    full swing: at 1 the large-signal behaviour that the L2 pulse leaves out
    (the CTLE's pair steers fully on the edges), at PATTERN_SMALL its linear
    reference. Returns the time axis, the response divided by scale and the
    symbols."""
    symbols = prbs.prbs7q_symbols(n_sym)
    # without the DACs: 16 against 109 CPU-s at tt, the response within 2 uV
    body = "\n".join([lane.lane_instance(QUIET_CODES, subckt="lane_afe"),
                      lane.source(symbol_pwl(LEVELS[np.asarray(symbols)] * scale)), lane.clocks(0, run=False)])
    t_end = T_SRC + n_sym * UI + 0.5e-9
    ctl = f"""save v(xl.ainp) v(xl.ainn)
tran {TSTEP:.3e} {t_end:.5e}
let vs = v(xl.ainp) - v(xl.ainn)
wrdata {name}.txt vs
let done = 1
print done"""
    figs = lane.run(name, f"pattern response at {temp} C, no slicers or DACs", body, ctl, temp=temp, lane="afe")
    if figs.get("done") != 1:
        raise BenchError(f"{name}: transient did not finish")
    t, (vs,) = read_wrdata(lane.work / name / f"{name}.txt")
    if t[-1] < t_end * 0.999:
        raise BenchError(f"{name}: time span short")
    return dict(t=t, y=vs / scale, symbols=symbols)


def slicer_deck(lane, temps, cms, steps=8):
    """One slicer's effective sampling instant (DR-22) and trim step, by
    bisection: a step of -A..+A (and +A..-A) at the slicer pins swept across
    the clock edge; the DC input at trim +16 and -16. Four slicers on one
    clock buffer (phase 0's load), the bench clock through CLK_R."""
    v = lane.vdd
    t_e = 0.2e-9
    t_read = t_e + 1.2e-9
    half = STEP_A / 2
    lines = [f"Vdd vdd 0 {v}", "Vcmi cmi 0 0.95", "Vcmr cmr 0 0.95",
             f"Vck cks 0 PULSE(0 {v} {t_e:.4e} {CLK_EDGE:.3e} {CLK_EDGE:.3e} {TQ / 2 - CLK_EDGE:.4e} {TQ:.4e})",
             f"Rck cks ckin {CLK_R:g}", "Xcb ckin ck vdd 0 clkbuf", "Cwck ck 0 20f"]
    trim_pins = {"rise": "0 0 0 0 0 0", "fall": "0 0 0 0 0 0",
                 "tpos": "0 vdd 0 0 0 0", "tneg": "vdd vdd 0 0 0 0"}
    for s in ("rise", "fall"):
        sign = 1 if s == "rise" else -1
        lines += [f"Vx{s} x{s} 0 0",
                  f"Bp{s} p{s} 0 V = v(cmi) + {sign * half} * tanh((time - v(x{s})) / 3e-12)",
                  f"Bn{s} n{s} 0 V = v(cmi) - {sign * half} * tanh((time - v(x{s})) / 3e-12)"]
    for s in ("tpos", "tneg"):
        lines += [f"Vx{s} x{s} 0 0",
                  f"Bp{s} p{s} 0 V = v(cmi) + v(x{s}) / 2", f"Bn{s} n{s} 0 V = v(cmi) - v(x{s}) / 2"]
    for s in trim_pins:
        pins = trim_pins[s].replace("vdd", "vdd")
        lines += [f"Xs{s} p{s} n{s} cmr cmr ck o{s} on{s} {pins} vdd 0 slicer", f"Co{s} o{s} 0 4f"]
    brackets = {"rise": (t_e - 100e-12, t_e + 412e-12), "fall": (t_e - 100e-12, t_e + 412e-12),
                "tpos": (-0.09, 0.09), "tneg": (-0.09, 0.09)}
    # decision 1 at the low end of the bracket for a rising step (sees +A), 0 otherwise
    low_is_one = {"rise": True, "fall": False, "tpos": False, "tneg": False}
    ctl = []
    for k, (temp, (cmi, cmr)) in enumerate(zip(temps, cms)):
        ctl += [f"option temp={temp}", f"alter vcmi dc = {cmi}", f"alter vcmr dc = {cmr}"]
        for s, (lo, hi) in brackets.items():
            ctl += [f"let lo{s} = {lo}", f"let hi{s} = {hi}"]
        ctl += [f"repeat {steps}"]
        for s in brackets:
            ctl += [f"  let m = (lo{s} + hi{s})/2", f"  alter vx{s} dc = $&m"]
        ctl += [f"  tran 5p {t_read:.4e}", "  let last = length(time) - 1"]
        for s in brackets:
            go_low = "hi" if low_is_one[s] else "lo"
            go_high = "lo" if low_is_one[s] else "hi"
            ctl += [f"  let m = (lo{s} + hi{s})/2",
                    f"  if v(o{s})[last] > {v / 2}", f"    let {go_high}{s} = m",
                    "  else", f"    let {go_low}{s} = m", "  end"]
        ctl += ["end"]
        for s in brackets:
            ctl += [f"let r{s}{k} = (lo{s} + hi{s})/2", f"print r{s}{k}"]
    figs = lane.run("slicer", "slicer sampling instant and trim step",
                    "\n".join(lines), "\n".join(ctl), lane=False)
    out = {}
    for k, temp in enumerate(temps):
        r = {}
        for s, (lo, hi) in brackets.items():
            key = f"r{s}{k}"
            if key not in figs:
                raise BenchError(f"slicer deck at {temp} C: {key} not printed")
            res = (hi - lo) / 2 ** steps
            if not lo + 2 * res < figs[key] < hi - 2 * res:
                raise BenchError(f"slicer deck at {temp} C: {s} ended at the edge of its bracket "
                                 f"({figs[key]:g} in {lo:g}..{hi:g})")
            r[s] = figs[key]
        # instant from the bench edge's start; t > 0 lowers the threshold (trim5 = 0)
        out[temp] = dict(d_sample=(r["rise"] + r["fall"]) / 2 - t_e,
                         trim_step=(r["tneg"] - r["tpos"]) / (2 * TRIM_TEST),
                         offset_zero=(r["tneg"] + r["tpos"]) / 2)
    return out


def slicer_noise(lane, temp, cm, name="slicer_noise"):
    """Input-referred slicer noise (V rms) by the impulse-sensitivity deck of
    the slicer cell's designer, bench/decks/slicer_noise.sp, run on the
    sign-off cells at the AFE's output common mode."""
    src = ROOT / "bench" / "decks" / "slicer_noise.sp"
    if not src.is_file():
        raise BenchError(f"{src} is missing: slicer noise unmeasured")
    title, text = src.read_text().split("\n", 1)
    text, n = re.subn(r"^\.include\s+cells/slicer\.sp\s*$", "", text, flags=re.M)
    text, m = re.subn(r"^\.param vcm=.*$", f".param vcm={cm:.4f}", text, flags=re.M)
    if n != 1 or m != 1:
        raise BenchError(f"{src}: its include or vcm line changed; slicer noise unmeasured")
    body, ctl = text.split(".control", 1)
    ctl = ctl.rsplit(".endc", 1)[0]
    figs = lane.run(name, title, body.replace("{vdd}", "{vdd_n}"), ctl, temp=temp, lane=False)
    if "noise_mv" not in figs:
        raise BenchError("slicer noise deck printed no noise_mv")
    return figs["noise_mv"] * 1e-3

