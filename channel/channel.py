#!/usr/bin/env python3
"""The lane's channel: an 8 cm coupled differential package route.

The specification, "The channel": an 8 cm differential route of 100 ohm with
bumps and vias, 8 dB of loss at 625 MHz (the Nyquist frequency of 1.25 GBd)
and 200 fF of pad and ESD capacitance on each line at each end.

Model (scikit-rf, per unit length, lines p and n over one ground):

    Z = [[Zs, 0], [0, Zs]] + jw [[Ls, Lm], [Lm, Ls]]
    Zs = Rdc + Rs*sqrt(f)*(1 + j)        R = Rdc + Rs*sqrt(f) (skin), with the
                                         equal internal reactance that makes
                                         the skin term causal
    Y = (G + jw) * [[Cg + Cm, -Cm], [-Cm, Cg + Cm]],   G = w*tan_d
                                         (dielectric, G = w*C*tan_d per element)

The pair is symmetric, so it splits exactly into an odd mode (Ls - Lm,
Cg + 2 Cm; 50 ohm, the differential signal) and an even mode (Ls + Lm, Cg;
60 ohm, the common mode). Each line carries, from its pad inward, the pad and
ESD capacitance to ground, a bump (series L, shunt C) and a via (series L,
shunt C), the same at both ends. Rs is fitted so that Sdd21 (100 ohm
differential reference) at 625 MHz equals -loss_db; tan_d, er and Rdc stay at
their stated values.

Outputs (run from the work tree: `python3 channel/channel.py`):
  channel/channel.sp     .subckt channel ap an bp bn, a coupled RLGC ladder for
                         ngspice (skin: parallel R-L cells in series with each
                         section's R and L; dielectric: series R-C branches
                         beside each capacitance of the Maxwell network;
                         coupling: K between the section inductors and Cm
                         between the lines)
  channel/channel.s4p    Touchstone, 50 ohm single-ended, ports ap an bp bn
  doc/plots/channel_loss.png   Sdd21 of the model and of the subcircuit
and prints the fitted figures, the DC loss, the delays and the pulse cursors at
800 ps UI (`name = value` lines). `--loss-db 10` fits the 10 dB variant and
writes it to build/channel/10db/ unless --out and --plot say otherwise.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parents[1]

C0 = 299_792_458.0          # speed of light, m/s
MU0 = 4e-7 * np.pi          # H/m
UI = 800e-12                # 1.25 GBd
F_NYQ = 625e6               # the specification's loss frequency
EDGE = 80e-12               # bench source edges (the specification)

# --- route (per line) ---------------------------------------------------------
LENGTH = 0.08               # m, the specification
ER = 3.7                    # organic build-up dielectric, stripline (one velocity for both modes)
TAN_D = 0.015               # organic package laminate, middle of 0.01..0.02
Z_ODD = 50.0                # ohm: 100 ohm differential
Z_EVEN = 60.0               # ohm: loosely coupled pair, coupling (Ze-Zo)/(Ze+Zo) = 0.09
RHO_CU = 1.72e-8            # ohm m, copper at 25 C
TRACE_W, TRACE_T = 15e-6, 15e-6   # m, package fine-line trace cross-section
RDC = RHO_CU / (TRACE_W * TRACE_T)  # 76.4 ohm/m: 6.1 ohm a line, -0.5 dB DC loss
RS_SMOOTH = np.sqrt(np.pi * MU0 * RHO_CU) / (2 * (TRACE_W + TRACE_T))  # smooth-copper skin
                            # Rs of that trace, 4.3e-3 ohm/m/sqrt(Hz), for comparison only
# --- ends (per line, the same at both ends) ------------------------------------
C_PAD = 200e-15             # pad + ESD, the specification
L_BUMP, C_BUMP = 60e-12, 40e-15    # flip-chip bump / ball
L_VIA, C_VIA = 150e-12, 60e-15     # build-up via stack with its capture pads
# --- SPICE realisation ---------------------------------------------------------
N_SECTIONS = 20             # 26 ps a section: Bragg frequency ~12 GHz, 2.4x above 5 GHz
SKIN_POLES = (2.07e6, 18.9e6, 96e6, 501e6, 2.66e9, 26.4e9)  # Hz, R||L cell corners: a
                            # least-squares placement over 10 MHz..6 GHz, rounded (0.8% error)
DIEL_POLES = (30e6, 300e6, 3e9)              # Hz, corner of each series R-C branch
F_SKIN = (10e6, 6e9)        # band of the skin fit

V_PHASE = C0 / np.sqrt(ER)
L_ODD, C_ODD = Z_ODD / V_PHASE, 1.0 / (Z_ODD * V_PHASE)
L_EVEN, C_EVEN = Z_EVEN / V_PHASE, 1.0 / (Z_EVEN * V_PHASE)
LS, LM = (L_EVEN + L_ODD) / 2, (L_EVEN - L_ODD) / 2        # self, mutual L per m
CG, CM = C_EVEN, (C_ODD - C_EVEN) / 2                      # to ground, between lines per m


# ==== scikit-rf model ==========================================================
def _abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]]).transpose(2, 0, 1)


def _abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]]).transpose(2, 0, 1)


def _abcd_line(z, y, length):
    """Exact RLGC line; sinh(x)/x keeps it finite at DC."""
    x = np.sqrt(z * y) * length
    sinhc = np.where(np.abs(x) < 1e-12, 1.0, np.sinh(x) / np.where(x == 0, 1, x))
    return np.array([[np.cosh(x), z * length * sinhc],
                     [y * length * sinhc, np.cosh(x)]]).transpose(2, 0, 1)


def _s_from_abcd(t, z0=50.0):
    a, b, c, d = t[:, 0, 0], t[:, 0, 1], t[:, 1, 0], t[:, 1, 1]
    den = a + b / z0 + c * z0 + d
    s = np.empty((len(a), 2, 2), complex)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / den
    s[:, 0, 1] = 2 * (a * d - b * c) / den
    s[:, 1, 0] = 2 / den
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / den
    return s


def mode_s(f, rs, mode, tan_d=TAN_D, rdc=RDC):
    """S (50 ohm) of one mode's half circuit: 'odd' is the differential signal
    (Sdd with 100 ohm), 'even' the common mode (Scc with 25 ohm)."""
    f = np.atleast_1d(np.asarray(f, float))
    w = 2 * np.pi * f
    l_m, c_m = (L_ODD, C_ODD) if mode == "odd" else (L_EVEN, C_EVEN)
    z = rdc + rs * np.sqrt(f) * (1 + 1j) + 1j * w * l_m
    y = (w * tan_d + 1j * w) * c_m
    end = [_abcd_shunt(1j * w * C_PAD), _abcd_series(1j * w * L_BUMP),
           _abcd_shunt(1j * w * C_BUMP), _abcd_series(1j * w * L_VIA),
           _abcd_shunt(1j * w * C_VIA)]
    t = end[0]
    for m in end[1:] + [_abcd_line(z, y, LENGTH)] + end[::-1]:
        t = t @ m
    return _s_from_abcd(t)


def network(f, rs, tan_d=TAN_D):
    """The 4-port (ports ap an bp bn, 50 ohm) as a scikit-rf Network."""
    import skrf
    so, se = mode_s(f, rs, "odd", tan_d), mode_s(f, rs, "even", tan_d)
    s = np.empty((len(f), 4, 4), complex)
    for i in range(2):          # side a = 0, side b = 1
        for j in range(2):
            s[:, 2 * i, 2 * j] = s[:, 2 * i + 1, 2 * j + 1] = (se[:, i, j] + so[:, i, j]) / 2
            s[:, 2 * i, 2 * j + 1] = s[:, 2 * i + 1, 2 * j] = (se[:, i, j] - so[:, i, j]) / 2
    freq = skrf.Frequency.from_f(np.asarray(f, float), unit="Hz")
    return skrf.Network(frequency=freq, s=s, z0=50.0, name="channel")


def sdd21(f, rs, tan_d=TAN_D):
    return mode_s(f, rs, "odd", tan_d)[:, 1, 0]


def db(x):
    return 20 * np.log10(np.abs(x))


def fit_rs(loss_db, tan_d=TAN_D):
    """Rs (ohm / m / sqrt(Hz)) that puts Sdd21 at 625 MHz on -loss_db."""
    return brentq(lambda rs: db(sdd21([F_NYQ], rs, tan_d))[0] + loss_db, 0.0, 1.0,
                  xtol=1e-12, rtol=1e-12, maxiter=200)


def pulse_spectrum(f):
    """Unit trapezoid: 800 ps between 50% points, 80 ps edges, centred on t = 0."""
    return UI * np.sinc(f * UI) * np.sinc(f * EDGE)


def pulse_response(rs, tan_d=TAN_D, dt=1e-12, window=102.4e-9, fmax=40e9, t_launch=1e-9):
    """The unit pulse, centred on t_launch at a 100 ohm differential source, at
    the 100 ohm load, as a fraction of the matched-load level: IFFT of Sdd21
    times the pulse spectrum. The window is long for the skin-effect tail."""
    n = int(round(window / dt))
    f = np.fft.rfftfreq(n, dt)
    keep = f <= fmax
    h = np.zeros(len(f), complex)
    h[keep] = sdd21(f[keep], rs, tan_d) * pulse_spectrum(f[keep]) \
        * np.exp(-2j * np.pi * f[keep] * t_launch)
    return np.arange(n) * dt, np.fft.irfft(h, n) / dt


def cursors(t, v, ui=UI):
    """Peak (main cursor) and the samples one, two, three UI around it."""
    k = int(np.argmax(v))
    step = int(round(ui / (t[1] - t[0])))
    pick = lambda m: float(v[k + m * step]) if 0 <= k + m * step < len(v) else float("nan")
    return dict(t_peak=float(t[k]), main=float(v[k]), pre1=pick(-1), post1=pick(1),
                post2=pick(2), post3=pick(3))


def compare_pulse(t, v, ts, vs, span=(-2, 5), shifts=np.arange(-20e-12, 20.05e-12, 0.1e-12)):
    """Align the SPICE pulse (ts, vs) to the model's (t, v) by the shift that
    minimises the RMS difference over `span` UI around the model's peak; return
    the shift, the main-cursor ratio and the RMS error as a fraction of the peak."""
    c = cursors(t, v)
    win = (t >= c["t_peak"] + span[0] * UI) & (t <= c["t_peak"] + span[1] * UI)
    tw, vw = t[win], v[win]
    errs = [np.sqrt(np.mean((np.interp(tw, ts - sh, vs) - vw) ** 2)) for sh in shifts]
    sh = float(shifts[int(np.argmin(errs))])
    vs_al = np.interp(t, ts - sh, vs)
    return dict(shift=sh, main_ratio=float(vs_al[int(np.argmax(v))] / c["main"]),
                main_spice=float(np.max(vs)), rms_frac=float(min(errs) / c["main"]))


def figures(rs, tan_d=TAN_D):
    """The model's figures for the level plan."""
    w = 2 * np.pi * F_NYQ
    s = sdd21([0.0, 10e6, 100e6, F_NYQ - 1e6, F_NYQ, F_NYQ + 1e6], rs, tan_d)
    ph = np.unwrap(np.angle(s[3:]))
    t, v = pulse_response(rs, tan_d)
    c = cursors(t, v)
    z = RDC + rs * np.sqrt(F_NYQ) * (1 + 1j) + 1j * w * L_ODD
    y = (w * tan_d + 1j * w) * C_ODD
    return dict(rs=rs, tan_d=tan_d, rdc=RDC, er=ER,
                sdd21_625m_db=db(s[4]), dc_loss_db=db(s[0]), sdd21_10m_db=db(s[1]),
                sdd21_100m_db=db(s[2]),
                group_delay_625m_ps=-(ph[2] - ph[0]) / (2 * np.pi * 2e6) * 1e12,
                lossless_delay_ps=LENGTH * np.sqrt(ER) / C0 * 1e12,
                pulse_peak_delay_ps=(c["t_peak"] - 1e-9) * 1e12,
                zdiff_625m_ohm=2 * abs(np.sqrt(z / y)),
                main=c["main"], pre1=c["pre1"], post1=c["post1"], post2=c["post2"],
                post3=c["post3"])


# ==== SPICE realisation =========================================================
def fit_skin():
    """Cells r_k * (jw / (jw + p_k)) (R_k || L_k with L_k = R_k / p_k) fitted to
    sqrt(f) * (1 + j), relative error, both parts. Returns r_k (per unit Rs)."""
    f = np.logspace(np.log10(F_SKIN[0]), np.log10(F_SKIN[1]), 300)
    jw, p = 2j * np.pi * f, 2 * np.pi * np.array(SKIN_POLES)
    target = np.sqrt(f) * (1 + 1j)
    basis = jw[:, None] / (jw[:, None] + p[None, :])
    wt = 1 / np.abs(target)
    a = np.vstack([(basis * wt[:, None]).real, (basis * wt[:, None]).imag])
    b = np.concatenate([(target * wt).real, (target * wt).imag])
    r, _ = nnls(a, b)
    return r


def skin_z(f, r):
    jw, p = 2j * np.pi * np.asarray(f), 2 * np.pi * np.array(SKIN_POLES)
    return (r[None, :] * jw[:, None] / (jw[:, None] + p[None, :])).sum(1)


def fit_diel(tan_d=TAN_D):
    """Admittance of a unit capacitance, jw*c_inf + sum jw*c_k / (1 + jw/p_k).
    The branches c_k are fitted to the loss w*tan_d (relative error, 10 MHz..
    8 GHz); c_inf then puts the capacitance at 625 MHz on 1. A causal network
    cannot hold C constant at constant tan_d: C falls about 2% a decade
    (+4% at 10 MHz, -2% at 5 GHz). Returns (c_inf, c_k)."""
    f = np.logspace(np.log10(10e6), np.log10(8e9), 300)
    jw, p = 2j * np.pi * f, 2 * np.pi * np.array(DIEL_POLES)
    basis = jw[:, None] / (1 + jw[:, None] / p[None, :])
    c, _ = nnls(basis.real / (np.abs(jw) * tan_d)[:, None], np.ones(len(f)))
    c_inf = 1 - (c / (1 + (2 * np.pi * F_NYQ / p) ** 2)).sum()
    return c_inf, c


def diel_y(f, c_inf, c):
    jw, p = 2j * np.pi * np.asarray(f), 2 * np.pi * np.array(DIEL_POLES)
    return jw * c_inf + (c[None, :] * jw[:, None] / (1 + jw[:, None] / p[None, :])).sum(1)


def g(x):
    """Fixed SPICE number format (deterministic text)."""
    return f"{x:.6g}"


def subckt_text(rs, loss_db, tan_d=TAN_D):
    r_skin = fit_skin() * rs
    c_inf, c_d = fit_diel(tan_d)
    dz = LENGTH / N_SECTIONS
    k = LM / LS
    cmd = "python3 channel/channel.py" + ("" if loss_db == 8.0 else f" --loss-db {loss_db:g}")
    sdd = sdd21([F_NYQ, 0.0], rs, tan_d)
    lines = [
        f"* channel.sp: GENERATED by `{cmd}` (run from the work tree). Do not edit;",
        "* change channel/channel.py and regenerate. tests/test_channel.py checks that",
        "* this file equals the generator's output.",
        "*",
        f"* 8 cm coupled differential package route, Sdd21 = {db(sdd[0]):.2f} dB at 625 MHz",
        f"* (scikit-rf model, 100 ohm differential reference; DC {db(sdd[1]):.3f} dB).",
        f"* Per line: Rdc {g(RDC)} ohm/m, Rs {g(rs)} ohm/m/sqrt(Hz) (fitted), skin impedance",
        "* Rs*sqrt(f)*(1+j); Ls, Lm, Cg (to ground), Cm (line to line) per m:",
        f"* {g(LS)} H, {g(LM)} H, {g(CG)} F, {g(CM)} F; tan_d {g(tan_d)}, er {g(ER)};",
        f"* odd mode {g(Z_ODD)} ohm, even mode {g(Z_EVEN)} ohm, lossless delay {LENGTH * np.sqrt(ER) / C0 * 1e12:.1f} ps.",
        f"* Coupled ladder: {N_SECTIONS} sections of {g(dz * 1e3)} mm, half shunts at both ends.",
        "* Series, each line: Rdc, L (K couples the two lines' L), then R||L skin cells",
        f"* fitted to Rs*sqrt(f)*(1+j) over {F_SKIN[0] / 1e6:g} MHz..{F_SKIN[1] / 1e9:g} GHz. Shunt: each capacitance of",
        "* the Maxwell network (Cg on each line, Cm between them) as C plus series R-C",
        "* branches fitted to G = w*C*tan_d over 10 MHz..8 GHz, C exact at 625 MHz.",
        "* Ends, each line, from the pad inward: 200 fF pad + ESD, bump (series L, shunt C),",
        "* via (series L, shunt C); the end lumps are not coupled.",
        "* Ports: ap an = far (source) end pads, bp bn = receiver pads, ground = node 0.",
        "* Plain R, L, K, C only (no LTRA, TXL or CPL).",
        ".subckt channel ap an bp bn",
    ]
    # ends
    for side in "ab":
        for line in "pn":
            node_pad = f"{side}{line}"
            first = f"{line}0" if side == "a" else f"{line}{N_SECTIONS}"
            lines += [
                f"Cpad_{side}{line} {node_pad} 0 {g(C_PAD)}",
                f"Lbump_{side}{line} {node_pad} bump_{side}{line} {g(L_BUMP)}",
                f"Cbump_{side}{line} bump_{side}{line} 0 {g(C_BUMP)}",
                f"Lvia_{side}{line} bump_{side}{line} {first} {g(L_VIA)}",
                f"Cvia_{side}{line} {first} 0 {g(C_VIA)}",
            ]
    # series elements
    for s in range(N_SECTIONS):
        for line in "pn":
            a, b = f"{line}{s}", f"{line}{s + 1}"
            nodes = [a, f"{line}{s}r"] + [f"{line}{s}s{i}" for i in range(len(r_skin))] + [b]
            lines.append(f"R{line}{s} {nodes[0]} {nodes[1]} {g(RDC * dz)}")
            lines.append(f"L{line}{s} {nodes[1]} {nodes[2]} {g(LS * dz)}")
            for i, r in enumerate(r_skin):
                rr, ll = r * dz, r * dz / (2 * np.pi * SKIN_POLES[i])
                lines.append(f"Rsk{line}{s}_{i} {nodes[2 + i]} {nodes[3 + i]} {g(rr)}")
                lines.append(f"Lsk{line}{s}_{i} {nodes[2 + i]} {nodes[3 + i]} {g(ll)}")
        lines.append(f"K{s} Lp{s} Ln{s} {g(k)}")
    # shunt elements
    for s in range(N_SECTIONS + 1):
        wgt = 0.5 if s in (0, N_SECTIONS) else 1.0
        for name, n1, n2, cap in (("gp", f"p{s}", "0", CG), ("gn", f"n{s}", "0", CG),
                                  ("m", f"p{s}", f"n{s}", CM)):
            c = cap * wgt * dz
            lines.append(f"C{name}{s} {n1} {n2} {g(c * c_inf)}")
            for i, ck in enumerate(c_d):
                mid = f"d{name}{s}_{i}"
                lines.append(f"Cd{name}{s}_{i} {n1} {mid} {g(c * ck)}")
                lines.append(f"Rd{name}{s}_{i} {mid} {n2} {g(1 / (2 * np.pi * DIEL_POLES[i] * c * ck))}")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


# ==== ngspice runs (plain R, L, K, C: no kit models) ===========================
class SpiceError(RuntimeError):
    """ngspice failed or wrote no data."""


def run_ngspice(deck, folder, name):
    """Run `deck` in batch mode in `folder` with one thread; return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    (folder / f"{name}.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if re.match(r"^\s*(error|fatal)", ln, re.I) or "aborted" in ln
           or "singular" in ln.lower() or "timestep too small" in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SpiceError(f"ngspice {name} (exit {proc.returncode}): {'; '.join(bad[:5])}"
                         f"; see {folder / (name + '.log')}")
    return log


def _bench(sp_path, source, analysis):
    """100 ohm differential source (2 x 50 ohm) and 100 ohm load (2 x 50 ohm)."""
    return f"""* channel bench: 100 ohm differential source and load
.include {Path(sp_path).resolve()}
{source}
Rsp sp ap 50
Rsn sn an 50
Xch ap an bp bn channel
Rlp bp 0 50
Rln bn 0 50
.control
set num_threads=1
{analysis}
.endc
.end
"""


def spice_sdd21(sp_path, folder, f_start=5e6, f_stop=5e9, points=1000):
    """Sdd21 of the subcircuit by ngspice .ac (linear grid, 625 MHz on it)."""
    deck = _bench(sp_path, "Vp sp 0 dc 0 ac 0.5\nVn sn 0 dc 0 ac 0.5 180",
                  f"ac lin {points} {f_start:g} {f_stop:g}\n"
                  "let sdd = 2*(v(bp)-v(bn))\n"
                  "wrdata ac.txt real(sdd) imag(sdd)")
    run_ngspice(deck, folder, "ac")
    d = np.loadtxt(Path(folder) / "ac.txt")
    if d.ndim != 2 or len(d) != points:
        raise SpiceError(f"ac: expected {points} rows in {Path(folder) / 'ac.txt'}")
    return d[:, 0], d[:, 1] + 1j * d[:, 3]


def spice_pulse(sp_path, folder, t_launch=1e-9, t_stop=8e-9, max_step=2e-12):
    """The unit pulse (800 ps at 50%, 80 ps edges, centred on t_launch) from a
    100 ohm source through the subcircuit into 100 ohm: ngspice transient,
    returned as a fraction of the matched-load level."""
    t0 = t_launch - UI / 2 - EDGE / 2
    pw = UI - EDGE
    src = (f"Vp sp 0 pulse(0 0.5 {t0:g} {EDGE:g} {EDGE:g} {pw:g} 1)\n"
           f"Vn sn 0 pulse(0 -0.5 {t0:g} {EDGE:g} {EDGE:g} {pw:g} 1)")
    deck = _bench(sp_path, src, f"tran 1p {t_stop:g} 0 {max_step:g}\n"
                  "let vd = (v(bp)-v(bn))/0.5\n"
                  "wrdata tran.txt vd")
    run_ngspice(deck, folder, "tran")
    d = np.loadtxt(Path(folder) / "tran.txt")
    if d.ndim != 2 or d[-1, 0] < 0.99 * t_stop:
        raise SpiceError(f"tran: no complete waveform in {Path(folder) / 'tran.txt'}")
    return d[:, 0], d[:, 1]


def spice_tran_cost(sp_path, folder, t_stop=200e-9, max_step=2e-12):
    """CPU seconds of the channel alone over `t_stop` at `max_step`, driven by
    a 1010.. pattern at 800 ps a bit with 80 ps edges (ngspice rusage)."""
    src = (f"Vp sp 0 pulse(0 0.5 0 {EDGE:g} {EDGE:g} {UI - EDGE:g} {2 * UI:g})\n"
           f"Vn sn 0 pulse(0 -0.5 0 {EDGE:g} {EDGE:g} {UI - EDGE:g} {2 * UI:g})")
    deck = _bench(sp_path, src, "save bp bn\n"
                  f"tran 1p {t_stop:g} 0 {max_step:g}\n"
                  "rusage time totiter traniter tranpoints")
    log = run_ngspice(deck, folder, "cost")
    out = {}
    for key, pat in (("cpu_s", r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)"),
                     ("tran_points", r"Transient timepoints\s*=\s*(\d+)"),
                     ("tran_iter", r"Transient iterations\s*=\s*(\d+)")):
        m = re.search(pat, log)
        if not m:
            raise SpiceError(f"cost: '{key}' not in {Path(folder) / 'cost.log'}")
        out[key] = float(m.group(1))
    return out


# ==== outputs ==================================================================
def touchstone_text(rs, loss_db, tan_d=TAN_D):
    """Touchstone 1.0, 50 ohm single-ended, 10 MHz..5 GHz in 10 MHz steps."""
    f = np.arange(1, 501) * 10e6
    ntwk = network(f, rs, tan_d)
    ntwk.frequency.unit = "MHz"
    cmd = "python3 channel/channel.py" + ("" if loss_db == 8.0 else f" --loss-db {loss_db:g}")
    ntwk.comments = "\n".join([
        f"channel.s4p: GENERATED by `{cmd}` (run from the work tree). Do not edit.",
        "8 cm coupled differential package route with bumps, vias and 200 fF pad + ESD",
        f"per line at each end; scikit-rf model, Sdd21 = {-loss_db:.2f} dB at 625 MHz (100 ohm differential).",
        f"Rdc {g(RDC)} ohm/m, Rs {g(rs)} ohm/m/sqrt(Hz), tan_d {g(tan_d)}, er {g(ER)}, "
        f"odd/even {g(Z_ODD)}/{g(Z_EVEN)} ohm.",
        "Ports: 1 = ap, 2 = an (far, source end pads), 3 = bp, 4 = bn (receiver pads);",
        "pairs (1,2) -> (3,4). Reference 50 ohm each port.",
    ])
    return ntwk.write_touchstone(return_string=True, skrf_comment=False, form="ri",
                                 format_spec_A="{:.6e}", format_spec_B="{:.6e}",
                                 format_spec_freq="{:.0f}")


def generate(out_dir, loss_db=8.0, tan_d=TAN_D):
    """Fit Rs and write channel.sp and channel.s4p into out_dir; return Rs."""
    rs = fit_rs(loss_db, tan_d)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "channel.sp").write_text(subckt_text(rs, loss_db, tan_d))
    (out_dir / "channel.s4p").write_text(touchstone_text(rs, loss_db, tan_d))
    return rs


def plot(path, rs, loss_db, f_sp, s_sp, t, v, ts, vs, shift):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(10e6, 5e9, 500)
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90,
                                 gridspec_kw=dict(width_ratios=[1.35, 1]))
    ax.plot(f / 1e9, db(sdd21(f, rs)), lw=1.6, label="scikit-rf model")
    ax.plot(f_sp / 1e9, db(s_sp), "--", lw=1.2, label="channel.sp, ngspice .ac")
    ax.axvline(F_NYQ / 1e9, color="gray", lw=0.8, ls=":")
    ax.plot([F_NYQ / 1e9], [-loss_db], "o", color="k", ms=5)
    ax.annotate(f"{-loss_db:.1f} dB at 625 MHz (Nyquist)", (F_NYQ / 1e9, -loss_db),
                xytext=(1.1, -loss_db + 3), arrowprops=dict(arrowstyle="-", lw=0.6))
    ax.set(xlabel="frequency (GHz)", ylabel="Sdd21 (dB, 100 ohm)", xlim=(0, 5),
           title="8 cm route with bumps, vias, 200 fF/end")
    ax.grid(alpha=0.3)
    ax.legend(loc="lower left", fontsize=8)
    t0 = cursors(t, v)["t_peak"]
    sel = (t > t0 - 2.5 * UI) & (t < t0 + 6 * UI)
    bx.plot((t[sel] - t0) / UI, v[sel], lw=1.6, label="IFFT of model Sdd21")
    sel_s = (ts - shift > t0 - 2.5 * UI) & (ts - shift < t0 + 6 * UI)
    bx.plot((ts[sel_s] - shift - t0) / UI, vs[sel_s], "--", lw=1.2, label="channel.sp, ngspice .tran")
    k = np.arange(-2, 7)
    bx.plot(k, np.interp(t0 + k * UI, t, v), "o", color="k", ms=3)
    bx.set(xlabel="time from main cursor (UI = 800 ps)", ylabel="fraction of matched level",
           title="800 ps pulse, 80 ps edges")
    bx.grid(alpha=0.3)
    bx.legend(fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--loss-db", type=float, default=8.0,
                    help="Sdd21 loss at 625 MHz, dB (8.0; the 10 dB variant: 10)")
    ap.add_argument("--out", help="folder for channel.sp and channel.s4p "
                    "(default channel/ at 8 dB, build/channel/<loss>db/ otherwise)")
    ap.add_argument("--plot", help="loss plot (default doc/plots/channel_loss.png at 8 dB)")
    ap.add_argument("--run", default=str(ROOT / "build" / "channel"),
                    help="folder for the ngspice runs")
    ap.add_argument("--cost", action="store_true",
                    help="also time 200 ns of transient at 2 ps max step, channel alone")
    a = ap.parse_args(argv)
    default = a.loss_db == 8.0
    out = Path(a.out) if a.out else (ROOT / "channel" if default
                                     else ROOT / "build" / "channel" / f"{a.loss_db:g}db")
    png = Path(a.plot) if a.plot else (ROOT / "docs" / "plots" / "channel_loss.png" if default
                                       else out / "channel_loss.png")
    run = Path(a.run)

    rs = generate(out, a.loss_db)
    fig = figures(rs)
    sp = out / "channel.sp"
    f_sp, s_sp = spice_sdd21(sp, run / "ac")
    k = int(np.argmin(np.abs(f_sp - F_NYQ)))
    t, v = pulse_response(rs)
    ts, vs = spice_pulse(sp, run / "pulse")
    cmp = compare_pulse(t, v, ts, vs)
    plot(png, rs, a.loss_db, f_sp, s_sp, t, v, ts, vs, cmp["shift"])

    print(f"wrote {sp}, {out / 'channel.s4p'}, {png}")
    print(f"rs_ohm_per_m_sqrthz = {rs:.6g}")
    print(f"rs_over_smooth_copper = {rs / RS_SMOOTH:.1f}")
    print(f"rdc_ohm_per_m = {RDC:.6g}")
    print(f"tan_d = {TAN_D:g}")
    print(f"er = {ER:g}")
    print(f"sdd21_625m_skrf_db = {fig['sdd21_625m_db']:.4f}")
    print(f"sdd21_625m_spice_db = {db(s_sp[k]):.4f}")
    print(f"dc_loss_db = {fig['dc_loss_db']:.4f}")
    print(f"sdd21_10m_db = {fig['sdd21_10m_db']:.4f}")
    print(f"sdd21_100m_db = {fig['sdd21_100m_db']:.4f}")
    print(f"lossless_delay_ps = {fig['lossless_delay_ps']:.1f}")
    print(f"group_delay_625m_ps = {fig['group_delay_625m_ps']:.1f}")
    print(f"pulse_peak_delay_ps = {fig['pulse_peak_delay_ps']:.1f}")
    print(f"zdiff_625m_ohm = {fig['zdiff_625m_ohm']:.1f}")
    for key in ("pre1", "main", "post1", "post2", "post3"):
        print(f"cursor_{key} = {fig[key]:.4f}")
    fs = np.logspace(np.log10(F_SKIN[0]), np.log10(F_SKIN[1]), 300)
    zs, zt = skin_z(fs, fit_skin()), np.sqrt(fs) * (1 + 1j)
    print(f"skin_fit_max_err = {max(np.abs(zs.real / zt.real - 1).max(), np.abs(zs.imag / zt.imag - 1).max()):.4f}")
    fd = np.logspace(np.log10(30e6), np.log10(5e9), 300)
    yd = diel_y(fd, *fit_diel())
    print(f"diel_tan_d_ratio_30m_5g = {(yd.real / yd.imag).min() / TAN_D:.3f}..{(yd.real / yd.imag).max() / TAN_D:.3f}")
    print(f"spice_pulse_main = {cmp['main_spice']:.4f}")
    print(f"spice_pulse_shift_ps = {cmp['shift'] * 1e12:.1f}")
    print(f"spice_pulse_main_ratio = {cmp['main_ratio']:.4f}")
    print(f"spice_pulse_rms_frac = {cmp['rms_frac']:.4f}")
    if a.cost:
        c = spice_tran_cost(sp, run / "cost")
        print(f"tran_200ns_2ps_cpu_s = {c['cpu_s']:.1f}")
        print(f"tran_200ns_2ps_points = {c['tran_points']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
