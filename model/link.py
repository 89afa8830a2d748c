"""Pulse-response link model: cursors, pattern eye, statistical eye, SER, bathtub.

p(t) is the slicer-input voltage after one far-end symbol a = +1 (L3)
launched at t = 0, the lane otherwise at rest. A slicer sampling at t_s sees

    v_n = f( sum_k a_(n-k) c_k ),      c_k = p(t_s + k*UI),

a_n in {-1, -1/3, +1/3, +1}, c_0 the main cursor, f the AFE's static
nonlinearity (identity when None).

Pattern eye: v_n over one period of the actual pattern; eye j lies between
levels j and j+1:

    height_j = min{v_n : a_n = j+1} - max{v_n : a_n = j}.

A finite stream from rest (a_n = 0 before its first symbol, its last symbol
held after it) has the same v_n with the history it has; the eye it loses
against the periodic pattern is what a short preamble costs.

The pulse is spliced from a clocked head p_c and an unclocked tail p_u,
which the slicers' input capacitance leaves early: across [t_a, t_b]

    p = (1 - w) p_c + w p_u,      w = (t - t_a) / (t_b - t_a), 0 before, 1 after.

The slicers that evaluate at an instant load the node they share: it dips
to (1 - kappa) of its value there and recovers within about 100 ps, so every
sample is v_n = (1 - kappa) f(...), the dip folded into f. The clocked pulse
p_c carries the dip at its own instants t_j; the unclocked p_u does not.
With g p_u(t - d) fitted to p_c away from the instants,

    kappa = -sum_j (p_c(t_j) - s_j) s_j / sum_j s_j^2,     s_j = g p_u(t_j - d),

and the clocked pulse without its dips is g p_u(t - d) across each instant.

Statistical eye: symbols independent and equally likely, so the ISI
sum_(k != 0) a_k c_k has the PDF of the convolution of four-point PDFs. With
Gaussian noise sigma_v at the slicer and random jitter sigma_t on t_s:

    SER = E_t E_j E_isi [ Q((v - T_below)/sigma_v) + Q((T_above - v)/sigma_v) ].
"""
import math

import numpy as np
from scipy.special import erfc

LEVELS = np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0])


def qfunc(x):
    """Gaussian tail probability Q(x)."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2.0))


def cursors(t, p, ui, t_s, n_pre=2, n_post=None):
    """c_k = p(t_s + k*UI) for k = -n_pre .. n_post (default: to the pulse's end)."""
    if n_post is None:
        n_post = int(math.floor((t[-1] - t_s) / ui))
    ks = np.arange(-n_pre, n_post + 1)
    return ks, np.interp(t_s + ks * ui, t, p, left=0.0, right=0.0)


def main_cursor_instant(t, p, ui, t_phase):
    """The instant t_phase + m*UI at which the pulse is largest: the main cursor."""
    m = np.arange(int(math.ceil((t[0] - t_phase) / ui)), int(math.floor((t[-1] - t_phase) / ui)) + 1)
    v = np.interp(t_phase + m * ui, t, p)
    return float(t_phase + m[int(np.argmax(v))] * ui)


def pattern_levels(ks, c, pattern, f=None):
    """v_n of a periodic pattern (levels 0..3), by circular convolution."""
    a = LEVELS[np.asarray(pattern)]
    v = np.zeros(len(a))
    for k, ck in zip(ks, c):
        v += ck * np.roll(a, k)
    return f(v) if f is not None else v


def stream_levels(ks, c, symbols, f=None):
    """v_n of a finite symbol stream (levels 0..3) from rest: a_n = 0 before
    the first symbol, the last symbol held after the stream."""
    a = LEVELS[np.asarray(symbols)]
    n = np.arange(len(a))
    v = np.zeros(len(a))
    for k, ck in zip(ks, c):
        m = n - k
        v += ck * np.where(m < 0, 0.0, a[np.clip(m, 0, len(a) - 1)])
    return f(v) if f is not None else v


def preamble_loss(ks, c, symbols, first, f=None, thresholds=None):
    """How far the eyes of a stream from rest of a pattern of period 127 lie
    from the periodic pattern's on its symbols from `first` on (either way:
    a missing history may open an eye as well as close it): the largest
    difference of the three eye heights; with `thresholds` (triples, each
    eye's margin the least over them) also of the three eyes' margins."""
    s = np.asarray(symbols)
    rest = stream_levels(ks, c, s, f)[first:]
    full = pattern_levels(ks, c, s[:127], f)[np.arange(first, len(s)) % 127]
    s = s[first:]
    loss = max(abs(a - b) for a, b in zip(eye_heights(full, s), eye_heights(rest, s)))
    if thresholds is None:
        return loss
    margin = lambda v: [min(eye_margins(v, s, th)[j] for th in thresholds) for j in range(3)]
    return loss, max(abs(a - b) for a, b in zip(margin(full), margin(rest)))


def splice(t, p_clocked, p_tail, t_a, t_b):
    """The clocked head to t_a, the unclocked tail from t_b, faded linearly between."""
    w = np.clip((np.asarray(t) - t_a) / (t_b - t_a), 0.0, 1.0)
    return (1 - w) * np.asarray(p_clocked) + w * np.asarray(p_tail)


DIP_SPAN = (-50e-12, 90e-12)   # the dip about an instant (tt, ss_hot: -40..+70 ps)
DIP_FADE = 30e-12
DIP_CLEAR = 120e-12            # the fit of p_u keeps this far from every instant


def instant_dip(t, p_c, t_u, p_u, instants, t_end, delays=np.arange(-10e-12, 10.1e-12, 0.25e-12)):
    """The dip kappa of the evaluating slicers from the clocked pulse p_c (on
    t) against the unclocked p_u (on t_u), fitted before t_end. Returns
    kappa, the fit (delay d, gain g, rms), and p_c with g p_u(t - d) across
    each of its instants."""
    t = np.asarray(t, float)
    p_c = np.asarray(p_c, float)
    every = np.asarray([x for x in instants if t[0] <= x <= t[-1]])
    inst = every[every < t_end]
    if len(inst) < 2:
        raise ValueError("fewer than two clocked instants: the slicers' dip is unmeasured")
    dist = np.min(np.abs(t[:, None] - every[None, :]), axis=1)
    clear = (dist > DIP_CLEAR) & (t > inst[0] + DIP_CLEAR) & (t < t_end)
    best = None
    for d in delays:
        s = np.interp(t - d, t_u, p_u)
        g = float(np.dot(s[clear], p_c[clear]) / np.dot(s[clear], s[clear]))
        rms = float(np.std(p_c[clear] - g * s[clear]))
        if best is None or rms < best[2]:
            best = (float(d), g, rms)
    d, g, rms = best
    if min(abs(d - delays[0]), abs(d - delays[-1])) < 1e-15:
        raise ValueError(f"unclocked pulse aligned at the end of its delay range ({d * 1e12:g} ps)")
    s = g * np.interp(t - d, t_u, p_u)
    s_j = np.interp(inst, t, s)
    dip_j = np.interp(inst, t, p_c) - s_j
    kappa = float(-np.dot(dip_j, s_j) / np.dot(s_j, s_j))
    # across each instant the aligned unclocked pulse, faded in and out
    w = np.zeros(len(t))
    lo, hi = DIP_SPAN
    for tj in every:
        rise = np.clip((t - (tj + lo - DIP_FADE)) / DIP_FADE, 0.0, 1.0)
        fall = np.clip(((tj + hi + DIP_FADE) - t) / DIP_FADE, 0.0, 1.0)
        w = np.maximum(w, np.minimum(rise, fall))
    return kappa, (d, g, rms), (1 - w) * p_c + w * s


def eye_heights(v, symbols):
    """Heights of the three eyes of samples v with symbols 0..3."""
    s = np.asarray(symbols)
    return [float(v[s == j + 1].min() - v[s == j].max()) for j in range(3)]


def eye_margins(v, symbols, thresholds):
    """Twice the least distance of each eye's levels from its threshold: the
    eye height that a slicer at that threshold sees (negative when it errs)."""
    s = np.asarray(symbols)
    return [float(2 * min(v[s == j + 1].min() - th, th - v[s == j].max()))
            for j, th in enumerate(thresholds)]


def pattern_eye(ks, c, pattern, f=None):
    """Heights of the three eyes, the four level means and v_n of the pattern eye."""
    idx = np.asarray(pattern)
    v = pattern_levels(ks, c, idx, f)
    return eye_heights(v, idx), [float(v[idx == j].mean()) for j in range(4)], v


def isi_pdf(c_isi, step):
    """PDF of sum_k a_k c_k (a_k independent, uniform on LEVELS) on a grid of `step`."""
    c_isi = np.asarray(c_isi, dtype=float)
    key = (c_isi.tobytes(), float(step))
    if key not in _ISI_PDF:
        if len(_ISI_PDF) >= 256:           # about 50 MB
            _ISI_PDF.clear()
        _ISI_PDF[key] = _isi_pdf(c_isi, step)
    return _ISI_PDF[key]


# bathtub and ser ask again for the same cursors (each noise and threshold set)
_ISI_PDF = {}


def _isi_pdf(c_isi, step):
    offsets = [np.round(ck * LEVELS / step).astype(np.int64) for ck in c_isi]
    # the support grows by each cursor's largest offset either side
    pdf = np.ones(1)
    for o in offsets:
        grow = int(np.abs(o).max())
        new = np.zeros(len(pdf) + 2 * grow)
        quarter = 0.25 * pdf
        for d in o:
            new[grow + d:grow + d + len(pdf)] += quarter
        pdf = new
    span = len(pdf) // 2
    vals, probs = np.arange(-span, span + 1) * step, pdf
    vals.flags.writeable = False
    probs.flags.writeable = False
    return vals, probs


def ser_at(c0, c_isi, thresholds, sigma_v, f=None, step=1e-5):
    """SER at one sampling instant: main cursor c0, ISI cursors c_isi.
    thresholds: (T_lo, T_mid, T_hi), ascending, at the slicer input."""
    th = list(thresholds)
    below = [-np.inf] + th
    above = th + [np.inf]
    vals, probs = isi_pdf(c_isi, step)
    total = 0.0
    for j, a in enumerate(LEVELS):
        v = a * c0 + vals
        if f is not None:
            v = f(v)
        err = np.zeros_like(v)
        if np.isfinite(below[j]):
            err += qfunc((v - below[j]) / sigma_v)
        if np.isfinite(above[j]):
            err += qfunc((above[j] - v) / sigma_v)
        total += 0.25 * float(np.dot(probs, err))
    return total


JITTER_SPAN = 8.0          # Gaussian jitter kept to +-8 sigma: 6e-7 of it lies past 5 sigma, not
                           # negligible against 1e-12 where the eye closes within a few sigma


def jitter_grid(sigma_t, n, span=JITTER_SPAN):
    """Points (in sigma) and weights of a Gaussian jitter grid over +-span sigma;
    one point without jitter."""
    if sigma_t <= 0:
        return np.array([0.0]), np.array([1.0])
    z = np.linspace(-span, span, n)
    w = np.exp(-0.5 * z * z)
    return z, w / w.sum()


def ser(t, p, ui, t_s, thresholds, sigma_v, sigma_t, f=None, n_jitter=41):
    """SER at sampling instant t_s with random jitter sigma_t (a Gaussian grid
    over +-JITTER_SPAN sigma), noise sigma_v and the static nonlinearity f."""
    z, w = jitter_grid(sigma_t, n_jitter)
    total = 0.0
    for wt, zj in zip(w, z):
        ks, c = cursors(t, p, ui, t_s + zj * sigma_t)
        total += wt * ser_at(c[ks == 0][0], c[ks != 0], thresholds, sigma_v, f)
    return total


def bathtub(t, p, ui, t_s, thresholds, sigmas, sigma_t, f=None, span=0.5, step=2e-12):
    """SER against the sampling offset from t_s over +-span UI, one curve a
    noise sigma in `sigmas`: the jitter-free SER on a grid of `step`, then
    averaged over the Gaussian jitter (a discrete kernel to +-JITTER_SPAN sigma_t)."""
    n_k = int(math.ceil(JITTER_SPAN * sigma_t / step)) if sigma_t > 0 else 0
    n = int(round(span * ui / step))
    grid = np.arange(-n - n_k, n + n_k + 1) * step
    raw = np.zeros((len(sigmas), len(grid)))
    for i, d in enumerate(grid):
        ks, c = cursors(t, p, ui, t_s + d)
        for m, sig in enumerate(sigmas):
            raw[m, i] = ser_at(c[ks == 0][0], c[ks != 0], thresholds, sig, f)
    if n_k:
        z = np.arange(-n_k, n_k + 1) * step / sigma_t
        w = np.exp(-0.5 * z * z)
        w /= w.sum()
        curves = np.array([np.convolve(r, w, mode="valid") for r in raw])
    else:
        curves = raw
    return grid[n_k:len(grid) - n_k], curves


def best_linear_pulse(t, y, symbols, t0, ui, n_pre=2, n_post=24, step=2e-12):
    """The pulse that best explains a pattern response y(t) in least squares
    (its best linear approximation): at each offset tau in [0, UI),

        y(t0 + n*UI + tau) = sum_k h_k(tau) a_(n-k) + y0(tau),   k = -n_pre .. n_post,

    over the symbols n >= n_post whose cursors all lie in the record; symbol
    n starts at t0 + n*UI. Returns the pulse axis (from -n_pre*UI, step
    `step`) and h on it."""
    a = LEVELS[np.asarray(symbols)]
    n_sym = len(a)
    ns = np.arange(n_post, n_sym - n_pre)
    ks = np.arange(-n_pre, n_post + 1)
    if len(ns) < 2 * (len(ks) + 1):
        raise ValueError(f"{len(ns)} symbols are too few for a {len(ks)}-cursor pulse")
    m = np.stack([a[ns - k] for k in ks] + [np.ones(len(ns))], axis=1)
    if np.linalg.matrix_rank(m) < m.shape[1]:
        raise ValueError("the pattern does not separate the cursors")
    taus = np.arange(int(round(ui / step))) * step
    h = np.zeros((len(ks), len(taus)))
    for i, tau in enumerate(taus):
        sol, *_ = np.linalg.lstsq(m, np.interp(t0 + ns * ui + tau, t, y), rcond=None)
        h[:, i] = sol[:-1]
    return (ks[:, None] * ui + taus[None, :]).ravel(), h.ravel()


def scale_pulse(t, p, ratio_f, ratio):
    """The pulse through an extra linear transfer: ratio(f) on frequencies ratio_f
    (held at its last value above), applied to the spectrum of p."""
    dt = t[1] - t[0]
    n = 1 << int(math.ceil(math.log2(4 * len(p))))
    spec = np.fft.rfft(p, n)
    f = np.fft.rfftfreq(n, dt)
    r = np.interp(f, ratio_f, ratio.real) + 1j * np.interp(f, ratio_f, ratio.imag)
    return np.fft.irfft(spec * r, n)[:len(p)]
