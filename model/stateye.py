"""Link model of lilpamrx: pattern eye and statistical eye from a pulse response.

A pulse response p(t) is the slicer-input voltage after one symbol of unit
amplitude (a = +1, the outer level L3) at the far end, the lane otherwise at
rest. A PAM4 symbol stream a_n in {-1, -1/3, +1/3, +1} then gives, by
superposition, at sampling offset tau within the UI

    v_n(tau) = sum_k a_(n-k) * c_k(tau),      c_k(tau) = p(t0 + tau + k*UI)

where t0 is the start of the main cursor's UI. The main cursor is c_0.

Pattern eye (against the transistors): v_n over one period of the actual
PRBS7Q pattern. The eye between levels j and j+1 is

    height_j(tau) = min{v_n : a_n = level j+1} - max{v_n : a_n = level j}.

Statistical eye (for the symbol error rate): symbols independent and equally
likely, so the inter-symbol interference sum_(k != 0) a_k c_k has the PDF of the
convolution of the per-cursor four-point PDFs. With Gaussian noise of sigma_v
at the slicer and Gaussian random jitter of sigma_t on tau, a symbol of level
j is in error when v falls below the threshold under it or above the one over
it:

    SER = E_tau E_j E_isi [ Q((v - T_low)/sigma_v) + Q((T_high - v)/sigma_v) ],
    v = a_j c_0(tau) + isi.
"""
import math

import numpy as np

LEVELS = np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0])


def cursors(t, p, ui, t0, tau, n_pre=2, n_post=12):
    """c_k(tau) for k = -n_pre .. n_post, interpolated from the sampled pulse."""
    ks = np.arange(-n_pre, n_post + 1)
    return ks, np.interp(t0 + tau + ks * ui, t, p, left=0.0, right=0.0)


def main_cursor_time(t, p):
    """Time of the pulse response's peak (the main cursor near its best phase)."""
    return float(t[int(np.argmax(p))])


def pattern_levels(ks, c, levels_idx):
    """v_n for a periodic symbol pattern (indices 0..3) by circular convolution."""
    a = LEVELS[np.asarray(levels_idx)]
    n = len(a)
    v = np.zeros(n)
    for k, ck in zip(ks, c):
        v += ck * np.roll(a, k)
    return v


def pattern_eye(ks, c, levels_idx):
    """Heights of the three eyes and the four level means of the pattern eye."""
    idx = np.asarray(levels_idx)
    v = pattern_levels(ks, c, idx)
    heights = [float(v[idx == j + 1].min() - v[idx == j].max()) for j in range(3)]
    means = [float(v[idx == j].mean()) for j in range(4)]
    return heights, means, v


def _qfunc(x):
    return 0.5 * np.vectorize(math.erfc)(x / math.sqrt(2.0))


def isi_pdf(c_isi, step):
    """PDF of sum_k a_k c_k (a_k independent, uniform on LEVELS) on a grid."""
    values = np.array([0.0])
    probs = np.array([1.0])
    for ck in c_isi:
        new_v = (values[:, None] + ck * LEVELS[None, :]).ravel()
        new_p = (probs[:, None] * 0.25).repeat(4, axis=1).ravel()
        grid = np.round(new_v / step).astype(np.int64)
        uniq, inv = np.unique(grid, return_inverse=True)
        values = uniq * step
        probs = np.bincount(inv, weights=new_p)
    return values, probs


def ser(t, p, ui, t0, tau, thresholds, sigma_v, sigma_t, step=1e-5, n_jitter=41):
    """Symbol error rate of the statistical eye at sampling offset tau.

    thresholds: (T_lo, T_mid, T_hi) as slicer-input voltages, ascending.
    sigma_v: noise at the slicer input (V rms); sigma_t: random jitter (s rms)."""
    th = list(thresholds)
    lows = [-np.inf] + th
    highs = th + [np.inf]
    # Jitter: a grid over +-8 sigma weighted by the Gaussian density.
    if sigma_t > 0:
        z = np.linspace(-8.0, 8.0, n_jitter)
        w = np.exp(-0.5 * z * z)
        w /= w.sum()
        taus = tau + z * sigma_t
    else:
        w = np.array([1.0])
        taus = np.array([tau])
    total = 0.0
    for wt, tj in zip(w, taus):
        ks, c = cursors(t, p, ui, t0, tj)
        c0 = c[ks == 0][0]
        vals, probs = isi_pdf(c[ks != 0], step)
        for j, a in enumerate(LEVELS):
            v = a * c0 + vals
            err = np.zeros_like(v)
            if np.isfinite(lows[j]):
                err += _qfunc((v - lows[j]) / sigma_v)
            if np.isfinite(highs[j]):
                err += _qfunc((highs[j] - v) / sigma_v)
            total += wt * 0.25 * float(np.dot(probs, err))
    return total
