"""The equaliser's analytic form on the channel's Sdd21, fitted to the cells' AC responses."""
import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "channel"))
import channel as route  # noqa: E402
from bench import prbs  # noqa: E402
from model import link  # noqa: E402

UI = route.UI                       # 800 ps
EDGE = route.EDGE                   # 80 ps, the source's edges
SOURCE_L3 = 0.4                     # V: 800 mVppd on a matched load
PATTERN = prbs.prbs7q_symbols(127)
CURSORS = np.arange(-4, 123)        # one pattern period: each residue mod 127 once
DT = 2e-12                          # pulse grid
WINDOW = 2000 * UI                  # 1.6 us: the skin tail (-1.8 dB at 10 MHz) does not fold
T_LAUNCH = 4e-9                     # precursors stay clear of the window's end
F_MAX = 40e9                        # above it the trapezoid's spectrum is negligible
LOCKED_CORNERS = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}


# ==== the form ===================================================================
#   H(f) = ctle(f) * dip(f) * shelf(f) * lift(f) * prod_i gain_i(f)
#   ctle(f)  = A_ctle (1 + jf/f_z) / ((1 + jf/f_p1)(1 + jf/f_p2))
#   dip(f)   = (1 + jf/(f_d 10^(dip/20))) / (1 + jf/f_d)          (an in-band loss, unity at DC)
#   shelf(f) = (f_sz + jf) / (f_sp + jf),   f_sp = f_sz 10^(depth/20)   (a DC loss, unity in band)
#   gain(f)  = A_gain / (1 + jf/f_g)
#   lift(f)  = (1 + jf/f_l) / (1 + jf/(f_l 10^(lift/20)))            (gain1's source capacitor)
# dip and lift, none in the plan's shape: the CTLE's level shift (Rl bypassed by Cf into
# gain1's gates) steps its gain down near 100 MHz; a capacitor across gain1's sources
# lifts it near 2 GHz.

def ctle(f, gain, zero, pole1, pole2):
    jf = 1j * np.asarray(f, float)
    return gain * (1 + jf / zero) / ((1 + jf / pole1) * (1 + jf / pole2))


def dip(f, pole, depth_db):
    jf = 1j * np.asarray(f, float)
    return (1 + jf / (pole * 10 ** (depth_db / 20))) / (1 + jf / pole)


def shelf(f, zero, depth_db):
    jf = 1j * np.asarray(f, float)
    return (zero + jf) / (zero * 10 ** (depth_db / 20) + jf)


def stage(f, gain, pole):
    return gain / (1 + 1j * np.asarray(f, float) / pole)


def lift(f, zero, depth_db):
    jf = 1j * np.asarray(f, float)
    return (1 + jf / zero) / (1 + jf / (zero * 10 ** (depth_db / 20)))


@dataclass(frozen=True)
class Shape:
    ctle_gain: float = 10 ** (-6 / 20)
    ctle_zero: float = 400e6
    ctle_pole1: float = 1.3e9
    ctle_pole2: float = 2.5e9
    dip_pole: float = 125e6
    dip_db: float = 0.0
    shelf_zero: float = 25e6
    shelf_depth_db: float = 3.0
    gain1: float = 10 ** (2.5 / 20)     # in band: +1 dB and half the shelf's depth each
    gain1_pole: float = 3e9
    lift_zero: float = 2e9
    lift_db: float = 0.0
    gain2: float = 10 ** (2.5 / 20)
    gain2_pole: float = 3e9

    def part(self, name, f):
        """The CTLE (with its dip), gain1 (with the shelf), gain2, or the whole AFE."""
        if name == "ctle":
            return (ctle(f, self.ctle_gain, self.ctle_zero, self.ctle_pole1, self.ctle_pole2)
                    * dip(f, self.dip_pole, self.dip_db))
        if name == "gain1":
            return (shelf(f, self.shelf_zero, self.shelf_depth_db) * stage(f, self.gain1, self.gain1_pole)
                    * lift(f, self.lift_zero, self.lift_db))
        if name == "gain2":
            return stage(f, self.gain2, self.gain2_pole)
        if name == "afe":
            return self.part("ctle", f) * self.part("gain1", f) * self.part("gain2", f)
        raise ValueError(f"no part '{name}'")

    def response(self, f):
        return self.part("afe", f)


IDEAL = Shape()


# ==== fit ========================================================================
# Least squares on the complex log of the ratio, ln|H/H_sim| + j arg(H/H_sim):
# nepers and radians weigh alike; the ratio's angle needs no unwrapping.

GAIN = (1e-3, 1e3)
POLE = (1e7, 1e11)
BOUNDS = {                          # "log": fitted by its logarithm; "lin": a depth in dB
    "ctle_gain": ("log", *GAIN), "ctle_zero": ("log", *POLE), "ctle_pole1": ("log", *POLE),
    "ctle_pole2": ("log", *POLE), "dip_pole": ("log", 1e7, 1e9), "dip_db": ("lin", -1.0, 3.0),
    "shelf_zero": ("log", 1e6, 1e8), "shelf_depth_db": ("lin", -3.0, 12.0),
    "gain1": ("log", *GAIN), "gain1_pole": ("log", *POLE), "gain2": ("log", *GAIN),
    "gain2_pole": ("log", *POLE), "high_poles": ("log", *POLE),
    "lift_zero": ("log", 1e8, 5e9), "lift_db": ("lin", -1.0, 6.0),
}
# free parameters of each part, and the features a fit may add
FREE = {
    "ctle": ("ctle_gain", "ctle_zero", "ctle_pole1", "ctle_pole2"),
    "gain1": ("gain1", "gain1_pole"),
    "gain2": ("gain2", "gain2_pole"),
    # the whole AFE: one gain (the CTLE's) and the CTLE's second pole and the gains' poles
    # as one: alike in the product, apart they leave the fit on a saddle
    "afe": ("ctle_gain", "ctle_zero", "ctle_pole1", "high_poles"),
}
TIED = {"high_poles": ("ctle_pole2", "gain1_pole", "gain2_pole")}
FEATURES = {                        # free parameters, where a fit starts them, none
    "dip": (("dip_pole", "dip_db"), dict(dip_pole=110e6, dip_db=1.0), dict(dip_db=0.0)),
    "shelf": (("shelf_zero", "shelf_depth_db"), dict(shelf_zero=25e6, shelf_depth_db=3.0),
              dict(shelf_depth_db=0.0)),
    "lift": (("lift_zero", "lift_db"), dict(lift_zero=2e9, lift_db=1.0), dict(lift_db=0.0)),
}
LEAST = {"dip": 0.1, "shelf": 0.5, "lift": 0.3}    # dB: shallower is no feature
FIT_BAND = (1e6, 3e9)               # Hz: the channel is below -20 dB past 3 GHz


def is_feature(shape, feature):
    """A fitted feature at least LEAST deep, its frequency off the bounds."""
    (corner, depth), _, _ = FEATURES[feature]
    _, lo, hi = BOUNDS[corner]
    return getattr(shape, depth) >= LEAST[feature] and lo * 1.01 < getattr(shape, corner) < hi / 1.01


def log_error(h, h_ref):
    """rms of the magnitude (dB) and phase (degrees) errors of h against h_ref."""
    r = np.log(h / h_ref)
    return (float(np.sqrt(np.mean((r.real * 20 / math.log(10)) ** 2))),
            float(np.sqrt(np.mean(np.degrees(r.imag) ** 2))))


def fit(f, h, part, free, start=IDEAL, band=FIT_BAND):
    """The form's `part` fitted to the response h at frequencies f, the parameters `free`
    fitted, the others held at `start`'s: (Shape, rms dB, rms deg)."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    keep = (f >= band[0]) & (f <= band[1])
    f, h = f[keep], h[keep]
    if len(f) < 2 * len(free):
        raise ValueError(f"{len(f)} points in the fit band are too few for '{part}'")
    kinds = [BOUNDS[n][0] for n in free]
    lower = [math.log(BOUNDS[n][1]) if k == "log" else BOUNDS[n][1] for n, k in zip(free, kinds)]
    upper = [math.log(BOUNDS[n][2]) if k == "log" else BOUNDS[n][2] for n, k in zip(free, kinds)]

    def shape_of(x):
        values = {}
        for n, k, v in zip(free, kinds, x):
            for name in TIED.get(n, (n,)):
                values[name] = math.exp(v) if k == "log" else v
        return replace(start, **values)

    def value(n):
        if n in TIED:
            return math.exp(np.mean([math.log(getattr(start, t)) for t in TIED[n]]))
        return getattr(start, n)

    def residual(x):
        r = np.log(shape_of(x).part(part, f) / h)
        return np.concatenate([r.real, r.imag])

    x0 = np.clip([math.log(value(n)) if k == "log" else value(n) for n, k in zip(free, kinds)], lower, upper)
    sol = least_squares(residual, x0, bounds=(lower, upper), xtol=1e-10, ftol=1e-10, max_nfev=3000)
    if not sol.success:
        raise RuntimeError(f"fit of '{part}' did not converge: {sol.message}")
    shape = shape_of(sol.x)
    if "ctle_pole2" in free and shape.ctle_pole1 > shape.ctle_pole2:
        shape = replace(shape, ctle_pole1=shape.ctle_pole2, ctle_pole2=shape.ctle_pole1)
    return shape, *log_error(shape.part(part, f), h)


def cost(result):
    """The fit's mean squared complex log error (nepers and radians) from its rms figures."""
    return (result[1] * math.log(10) / 20) ** 2 + math.radians(result[2]) ** 2


def fit_best(f, h, part, free, starts, band=FIT_BAND, accept=lambda shape: True):
    """The fit of the lowest error over the starts that converge, those whose shape `accept`
    takes first; an error when none converges."""
    fits, failed = [], []
    for s in starts:
        try:
            fits.append(fit(f, h, part, free, s, band))
        except RuntimeError as e:
            failed.append(str(e))
    if not fits:
        raise RuntimeError(f"no start of '{part}' converged: " + "; ".join(failed))
    return min(fits, key=lambda r: (not accept(r[0]), cost(r)))


def fit_features(f, h, part, features, starts, band=FIT_BAND):
    """The part without its optional features first (a dip's or a shelf's corner is undefined
    at no depth and stalls the fit), then with each set of them, started from the fits of
    its subsets; a set is kept when each of its features is one and its error falls below
    the best so far by a tenth (rms) and by 1e-7 in cost (a dip and a shelf on one
    frequency are one doublet, which fits a dip exactly).
    Returns dict(shape, rms_db, rms_deg, kept: the features kept, failed: sets that did
    not converge)."""
    def without(shape, kept):
        return replace(shape, **{k: v for ft in features if ft not in kept
                                 for k, v in FEATURES[ft][2].items()})

    fits = {(): fit_best(f, h, part, FREE[part], [without(s, ()) for s in starts], band)}
    best, failed = (), []
    for n in range(1, len(features) + 1):
        for kept in itertools.combinations(features, n):
            free = FREE[part] + sum((FEATURES[ft][0] for ft in kept), ())
            tries = [replace(fit[0], **{k: v for ft in kept if ft not in sub
                                        for k, v in FEATURES[ft][1].items()})
                     for sub, fit in fits.items() if set(sub) < set(kept)]
            tries += [without(s, kept) for s in starts if all(is_feature(s, ft) for ft in kept)]
            def each_one(shape, kept=kept):
                return all(is_feature(shape, ft) for ft in kept)
            try:
                fits[kept] = fit_best(f, h, part, free, tries, band, accept=each_one)
            except RuntimeError:
                failed.append(kept)
                continue
            trial, now = fits[kept], fits[best]
            if (each_one(trial[0]) and cost(trial) < 0.81 * cost(now)
                    and cost(now) - cost(trial) > 1e-7):
                best = kept
    shape, rms_db, rms_deg = fits[best]
    return dict(shape=shape, rms_db=rms_db, rms_deg=rms_deg, kept=best, failed=failed)


# ==== on the channel =============================================================
#   p(t) = L3 * IFFT{ Sdd21(f) H(f) P(f) },   P(f) = UI sinc(f UI) sinc(f EDGE)
# the trapezoid of 800 ps between 50 % points with 80 ps edges, from a 100 ohm
# matched source (L3 = 400 mV on a matched load); H from the pad's voltage.

_grid = {}


def channel_grid(loss_db=8.0):
    """Frequencies of the pulse's FFT and Sdd21 times the symbol's spectrum there (cached)."""
    if loss_db not in _grid:
        n = int(round(WINDOW / DT))
        f = np.fft.rfftfreq(n, DT)
        f = f[f <= F_MAX]
        rs = route.fit_rs(loss_db)
        _grid[loss_db] = (n, f, route.sdd21(f, rs) * route.pulse_spectrum(f)
                          * np.exp(-2j * np.pi * f * T_LAUNCH))
    return _grid[loss_db]


def pulse(transfer, loss_db=8.0):
    """Slicer-input pulse (V) of one L3 symbol through the channel and transfer(f): (t, p)."""
    n, f, spectrum = channel_grid(loss_db)
    return waveform(SOURCE_L3 * spectrum * transfer(f), n)


def waveform(spectrum, n):
    """(t, x) on the pulse grid from a spectrum on the first frequencies of rfftfreq(n, DT)."""
    return np.arange(n) * DT, np.fft.irfft(spectrum, n) / DT


def interpolated(f_sim, h_sim):
    """A simulated response as a transfer: magnitude and phase interpolated on log f,
    held at the lowest frequency below the data, zero above it."""
    f_sim = np.asarray(f_sim, float)
    h_sim = np.asarray(h_sim, complex)
    mag, phase = np.log(np.abs(h_sim)), np.unwrap(np.angle(h_sim))

    def transfer(f):
        lf = np.log(np.maximum(f, f_sim[0]))
        h = np.exp(np.interp(lf, np.log(f_sim), mag) + 1j * np.interp(lf, np.log(f_sim), phase))
        h[f == 0] = abs(h_sim[0])
        return np.where(f <= f_sim[-1], h, 0)
    return transfer


@dataclass
class Figures:
    t_sample: float             # s, from the symbol's launch
    cursors: np.ndarray         # V, at CURSORS
    opening: float              # PRBS7Q opening over the ideal eye
    worst: float                # worst-case ratio
    tail: float                 # sum |c_k| past the cursors to the record's end, over c0

    @property
    def worst_whole(self):
        """The worst-case ratio with the tail to the record's end (1.6 us) counted too."""
        return self.worst - 3 * self.tail

    @property
    def main(self):
        return float(self.cursors[CURSORS == 0][0])

    def cursor(self, k):
        return float(self.cursors[CURSORS == k][0])


def eye_figures(ks, c):
    """PRBS7Q opening over the ideal eye, and the worst-case ratio.
    Ideal eye: the spacing of the main cursor's levels, 2 c0 / 3. Worst case in the PAM4
    sense: every ISI symbol at +-1 against half that spacing, (c0/3 - sum|c_k|) / (c0/3)."""
    c0 = c[ks == 0][0]
    heights, _, _ = link.pattern_eye(ks, c, PATTERN)
    return min(heights) / (2 * c0 / 3), 1 - 3 * np.abs(c[ks != 0]).sum() / c0


def figures_of_pulse(t, p):
    """Figures at the best sampling instant: the one with the largest PRBS7Q opening,
    within half a UI of the pulse's peak (scanned on the pulse's grid)."""
    peak = t[int(np.argmax(p))]
    instants = peak + np.arange(-0.5 * UI, 0.5 * UI, DT)
    c = np.interp(instants[:, None] + CURSORS[None, :] * UI, t, p)
    levels = link.LEVELS[np.array(PATTERN)]
    n = np.arange(len(PATTERN))
    v = c @ levels[(n[None, :] - CURSORS[:, None]) % len(PATTERN)]     # v_n = sum_k c_k a_(n-k)
    symbols = np.array(PATTERN)
    heights = np.stack([v[:, symbols == j + 1].min(1) - v[:, symbols == j].max(1) for j in range(3)])
    i = int(np.argmax(heights.min(0) / c[:, CURSORS == 0][:, 0]))
    ks, c = link.cursors(t, p, UI, instants[i], n_pre=-CURSORS[0], n_post=CURSORS[-1])
    opening, worst = eye_figures(ks, c)
    _, far = link.cursors(t, p, UI, instants[i] + (CURSORS[-1] + 1) * UI, n_pre=0)
    return Figures(instants[i] - T_LAUNCH, c, opening, worst,
                   float(np.abs(far).sum() / c[CURSORS == 0][0]))


def shape_figures(shape, loss_db=8.0):
    return figures_of_pulse(*pulse(shape.response, loss_db))


def figures(f, h, loss_db=8.0, starts=()):
    """The whole AFE's simulated response (pad to slicer) h at frequencies f: the form
    fitted to it (fit_features: shape, rms_db, rms_deg, kept, failed), with the form's
    Figures (form) and the response's own (response). `starts`: shapes to start the fit
    from besides the usual ones (the cells' fits)."""
    out = fit_features(f, h, "afe", ("dip", "shelf", "lift"), list(starts) + starts_for_afe(f, h))
    out["form"] = shape_figures(out["shape"], loss_db)
    out["response"] = figures_of_pulse(*pulse(interpolated(f, h), loss_db))
    return out


def starts_for_afe(f, h):
    """IDEAL and the first CTLE's shape (zero 100 MHz, poles 260 MHz and 1.3 GHz), each with
    its gain scaled to the response's at 200 MHz."""
    starts = []
    for s in (IDEAL, replace(IDEAL, ctle_zero=100e6, ctle_pole1=260e6, ctle_pole2=1.3e9)):
        k = np.interp(200e6, f, np.abs(h)) / abs(s.response(np.array([200e6]))[0])
        starts.append(replace(s, ctle_gain=s.ctle_gain * k))
    return starts


# ==== the study ==================================================================

def tolerance_corners(shape, spread=0.15):
    """The shape with each frequency (CTLE zero and poles, shelf zero, the gains' poles
    together) at +-spread: 32 corners."""
    for signs in itertools.product((-1, 1), repeat=5):
        k = [1 + s * spread for s in signs]
        yield replace(shape, ctle_zero=shape.ctle_zero * k[0], ctle_pole1=shape.ctle_pole1 * k[1],
                      ctle_pole2=shape.ctle_pole2 * k[2], shelf_zero=shape.shelf_zero * k[3],
                      gain1_pole=shape.gain1_pole * k[4], gain2_pole=shape.gain2_pole * k[4])


def boost_db(shape, f=625e6):
    """The form's gain at f over its DC gain, dB."""
    h = shape.response(np.array([0.0, f]))
    return float(20 * np.log10(abs(h[1]) / abs(h[0])))


def peak(shape):
    """The form's peak over DC (dB) and its frequency (Hz)."""
    f = np.logspace(6, 10.3, 2000)
    g = np.abs(shape.response(f))
    i = int(np.argmax(g))
    return float(20 * np.log10(g[i] / abs(shape.response(np.array([0.0]))[0]))), float(f[i])


def print_shape(shape, prefix=""):
    pk, fpk = peak(shape)
    print(f"{prefix}dc_gain_db = {20 * math.log10(abs(shape.response(np.array([0.0]))[0])):.3f}")
    print(f"{prefix}boost625_db = {boost_db(shape):.2f}")
    print(f"{prefix}peak_db = {pk:.2f}")
    print(f"{prefix}fpk_mhz = {fpk / 1e6:.0f}")
    for fld in fields(Shape):
        v = getattr(shape, fld.name)
        if fld.name in ("ctle_gain", "gain1", "gain2"):
            print(f"{prefix}{fld.name}_db = {20 * math.log10(v):.3f}")
        elif fld.name.endswith("_db"):
            print(f"{prefix}{fld.name} = {v:.3f}")
        else:
            print(f"{prefix}{fld.name}_mhz = {v / 1e6:.2f}")


def print_figures(fig, prefix=""):
    c0 = fig.main
    print(f"{prefix}t_sample_ps = {fig.t_sample * 1e12:.1f}")
    print(f"{prefix}main_mv = {c0 * 1e3:.2f}")
    for k in (-2, -1, 1, 2, 3, 4, 5):
        print(f"{prefix}cursor_{'pre' if k < 0 else 'post'}{abs(k)} = {fig.cursor(k) / c0:.4f}")
    beyond = np.abs(fig.cursors[CURSORS > 5]).sum() / c0
    print(f"{prefix}isi_beyond5_sum = {beyond:.4f}")
    print(f"{prefix}tail_beyond_cursors = {fig.tail:.5f}")
    print(f"{prefix}prbs7q_opening_ratio = {fig.opening:.3f}")
    print(f"{prefix}worst_case_ratio = {fig.worst:.3f}")
    print(f"{prefix}worst_case_ratio_whole = {fig.worst_whole:.3f}")


def ideal_study(loss_db=8.0):
    fig = shape_figures(IDEAL, loss_db)
    print("== ideal shape (the architecture, section 1)")
    print_shape(IDEAL, "ideal_")
    ctle_only = Shape(shelf_depth_db=0.0, gain1_pole=1e15, gain2_pole=1e15)
    print(f"ideal_ctle_boost625_db = {boost_db(ctle_only):.2f}")
    print_figures(fig, "ideal_")
    worst = [shape_figures(s, loss_db) for s in tolerance_corners(IDEAL)]
    print(f"tolerance15_prbs7q_opening_ratio_min = {min(w.opening for w in worst):.3f}")
    print(f"tolerance15_worst_case_ratio_min = {min(w.worst for w in worst):.3f}")
    print(f"tolerance15_worst_case_ratio_whole_min = {min(w.worst_whole for w in worst):.3f}")
    sixty = shape_figures(replace(IDEAL, shelf_zero=60e6), loss_db)
    print(f"shelf60_prbs7q_opening_ratio = {sixty.opening:.3f}")
    print(f"shelf60_worst_case_ratio = {sixty.worst:.3f}")
    print(f"shelf60_worst_case_ratio_whole = {sixty.worst_whole:.3f}")
    bare = shape_figures(Shape(shelf_depth_db=0.0), loss_db)
    print(f"no_shelf_prbs7q_opening_ratio = {bare.opening:.3f}")
    print(f"no_shelf_worst_case_ratio = {bare.worst:.3f}")


def sweep(loss_db=8.0, zeros=(340e6, 370e6, 400e6, 430e6, 460e6),
          shelf_zeros=(15e6, 20e6, 25e6, 30e6, 40e6, 60e6), depths=(2.0, 2.5, 3.0, 3.5, 4.0)):
    """(zero, shelf zero, depth, Figures) over the grid, the other values at IDEAL's."""
    rows = []
    for z, sz, d in itertools.product(zeros, shelf_zeros, depths):
        rows.append((z, sz, d, shape_figures(replace(IDEAL, ctle_zero=z, shelf_zero=sz, shelf_depth_db=d),
                                             loss_db)))
    return rows


# ==== the cells at a corner ======================================================
# afe_ac (the whole AFE from its real source, 248 fF a side at the output) already
# forms h1 (CTLE on gain1), h2 (gain1 on gain2), h3 (gain2 on the bank) and hp (pad to
# slicer); the run writes them out with wrdata before the deck's .endc.

AFE_DECK = ROOT / "bench" / "decks" / "afe_ac.sp"
RESPONSES = ("h1", "h2", "h3", "hp")


def corner_deck(corner):
    """afe_ac with the corner's model lines and the responses written out."""
    from bench.ngspice import dev_header
    text = AFE_DECK.read_text()
    if not all(re.search(rf"^let {h} = ", text, re.M) for h in RESPONSES) or ".endc" not in text:
        raise RuntimeError(f"{AFE_DECK} no longer forms {', '.join(RESPONSES)}")
    title, body = text.split("\n", 1)
    write = "".join(f"let {h}_re = real({h})\nlet {h}_im = imag({h})\n" for h in RESPONSES) \
        + "wrdata responses.txt " + " ".join(f"{h}_re {h}_im" for h in RESPONSES) + "\n"
    return title + "\n" + dev_header(corner) + body.replace(".endc", write + ".endc", 1)


def run_corner(corner, folder):
    """The AFE's AC deck at a locked corner: f and {h1, h2, h3, hp} (complex)."""
    from bench.ngspice import run_deck
    folder = Path(folder)
    run_deck(corner_deck(corner), folder, name="afe_ac")
    data = np.loadtxt(folder / "responses.txt")
    if data.ndim != 2 or data.shape[1] != 4 * len(RESPONSES) or data.shape[0] < 100:
        raise RuntimeError(f"{folder / 'responses.txt'}: not the {len(RESPONSES)} responses expected")
    f = data[:, 0]
    return f, {h: data[:, 4 * i + 1] + 1j * data[:, 4 * i + 3] for i, h in enumerate(RESPONSES)}


def corner_study(corner, loss_db=8.0):
    f, h = run_corner(LOCKED_CORNERS[corner], ROOT / "build" / "equaliser" / corner)
    shape = IDEAL
    for part, key, features in (("ctle", "h1", ("dip",)), ("gain1", "h2", ("shelf", "lift")),
                                ("gain2", "h3", ())):
        out = fit_features(f, h[key], part, features, [shape])
        shape = out["shape"]
        print_fit(out, f"fit_{part}_")
    print(f"== cells fitted one by one, corner {corner}")
    print_shape(shape, "cells_")
    alone = replace(shape, shelf_depth_db=0.0, lift_db=0.0, gain1_pole=1e15, gain2_pole=1e15)
    print(f"cells_ctle_boost625_db = {boost_db(alone):.2f}")
    print_figures(shape_figures(shape, loss_db), "cells_")
    keep = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    rms_db, rms_deg = log_error(shape.response(f[keep]), h["hp"][keep])
    print(f"cells_against_afe_rms_db = {rms_db:.3f}")
    print(f"cells_against_afe_rms_deg = {rms_deg:.2f}")
    print_whole(figures(f, h["hp"], loss_db, starts=[shape]))


def print_fit(out, prefix):
    for ft in FEATURES:
        print(f"{prefix}{ft} = {int(ft in out['kept'])}")
    for kept in out["failed"]:
        print(f"# {prefix.rstrip('_')}: the fit with {' and '.join(kept)} did not converge")
    print(f"{prefix}rms_db = {out['rms_db']:.3f}")
    print(f"{prefix}rms_deg = {out['rms_deg']:.2f}")


def print_whole(whole, prefix="afe_"):
    """What figures() returns, as `name = value` lines."""
    print("== the whole AFE (pad to slicer) fitted")
    print_fit(whole, prefix + "fit_")
    print_shape(whole["shape"], prefix)
    print_figures(whole["form"], prefix)
    print("== the whole AFE's simulated response itself")
    print_figures(whole["response"], prefix + "sim_")


def plot(path, loss_db=8.0):
    """The channel's loss, the AFE's response (pad to slicer) and the CTLE's at the three
    corners, the equalised channel, and the plan's shape: one PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(6, np.log10(5e9), 400)
    ch = route.sdd21(f, route.fit_rs(loss_db))
    fig, ax = plt.subplots(figsize=(7.5, 4.2), dpi=110)
    ax.semilogx(f, 20 * np.log10(np.abs(ch)), "k", lw=2, label=f"channel Sdd21 ({loss_db:g} dB at 625 MHz)")
    ax.semilogx(f, 20 * np.log10(np.abs(IDEAL.response(f) / IDEAL.response(np.array([0.0]))[0])), "k:",
                label="plan's shape (over its DC gain)")
    for (name, corner), colour in zip(LOCKED_CORNERS.items(), ("C0", "C3", "C2")):
        fs, h = run_corner(corner, ROOT / "build" / "equaliser" / corner)
        afe = np.interp(f, fs, np.abs(h["hp"]))
        ax.semilogx(f, 20 * np.log10(afe), colour, label=f"AFE, pad to slicer, {corner}")
        ax.semilogx(f, 20 * np.log10(np.interp(f, fs, np.abs(h["h1"]))), colour, ls="--", lw=0.9,
                    label=f"CTLE on gain1, {corner}")
        ax.semilogx(f, 20 * np.log10(afe * np.abs(ch)), colour, ls="-.", lw=0.9,
                    label=f"channel x AFE, {corner}")
    ax.axvline(625e6, color="grey", lw=0.6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_ylim(-16, 10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6.5, ncol=2, loc="lower left")
    ax.set_title("Equaliser: channel, CTLE and AFE (schematic cells, plain AC decks)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    print(f"equaliser.py: plot in {path}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    what = ap.add_mutually_exclusive_group(required=True)
    what.add_argument("--ideal", action="store_true", help="the plan's ideal shape and its tolerances")
    what.add_argument("--sweep", action="store_true", help="CTLE zero, shelf zero and depth")
    what.add_argument("--corner", choices=list(LOCKED_CORNERS), help="fit the cells at a corner")
    what.add_argument("--plot", metavar="PNG", help="channel, CTLE and AFE at the three corners, one PNG")
    ap.add_argument("--loss-db", type=float, default=8.0, help="the channel's loss at 625 MHz")
    a = ap.parse_args(argv)
    if a.ideal:
        ideal_study(a.loss_db)
    elif a.plot:
        plot(a.plot, a.loss_db)
    elif a.sweep:
        print("ctle_zero_mhz shelf_zero_mhz shelf_depth_db prbs7q_opening_ratio worst_case_ratio"
              " worst_case_ratio_whole")
        for z, sz, d, fig in sweep(a.loss_db):
            print(f"{z / 1e6:.0f} {sz / 1e6:.0f} {d:.1f} {fig.opening:.3f} {fig.worst:.3f} "
                  f"{fig.worst_whole:.3f}")
    else:
        corner_study(a.corner, a.loss_db)
    return 0


if __name__ == "__main__":
    sys.exit(main())
