"""Long time-domain runs of the link model, SER estimates from decision margins, statistical eye heights.

Time-domain run. Symbol n (a_n in LEVELS) is sampled at t_s + d + j_n, d a
fixed offset and j_n Gaussian random jitter drawn per symbol; the pulse is
read at that instant:

    v_n = f( sum_k a_(n-k) p(t_s + d + j_n + k*UI) ).

Slicer i of symbol n's phase adds its own Gaussian noise e_n,i and decides
v_n + e_n,i > T_i; the thermometer code gives the level (bubble rule of the
PRBS7Q reference).

Decision margins. Each symbol has an inner margin to each threshold beside
it: m = v_n + e - T_below for the slicer below its level, T_above - v_n - e
for the one above; a negative margin is an error of that slicer. Two
estimates of the SER from the margins of a run:

  tail fit   on the Q scale, q_i = Q^-1(F_i) of the lowest margins of each
             population (threshold, side) is a straight line for a Gaussian
             tail, m = mu - sigma * q; its value at m = 0 extrapolates
             P(m < 0) = Q(mu / sigma);
  mean Q     the noise-free margins m0 (jitter and ISI of the run, noise
             left out) averaged through the noise's tail, P = mean Q(m0 / sigma_v).

Both are estimates from a finite run, never measured rates.

Statistical eye height at probability P: with symbols independent and
equally likely (link.isi_pdf), noise sigma_v and jitter sigma_t, level j's
lower edge x_lo,j solves P(v + e < x | a = j) = P and its upper edge x_hi,j
solves P(v + e > x | a = j) = P; eye j's height is x_lo,j+1 - x_hi,j.
"""
import math

import numpy as np
from scipy.special import ndtr, ndtri

from model.link import LEVELS, cursors, isi_pdf, jitter_grid


def prbs31_bits(n, seed=0x7FFFFFFF):
    """The first n bits of PRBS31 (x^31 + x^28 + 1): b[n] = b[n-28] ^ b[n-31];
    seed holds the 31 bits before the first, bit 0 the newest."""
    if not 0 < seed < (1 << 31):
        raise ValueError("PRBS31 seed must be a nonzero 31-bit state")
    b = np.zeros(n + 31, np.uint8)
    b[:31] = [(seed >> (30 - i)) & 1 for i in range(31)]   # oldest first
    i = 31
    while i < n + 31:
        m = min(28, n + 31 - i)      # 28 new bits depend only on bits already made
        b[i:i + m] = b[i - 28:i - 28 + m] ^ b[i - 31:i - 31 + m]
        i += m
    return b[31:]


def gray_symbols(bits, level_of_gray):
    """Levels 0..3 of bits taken two a symbol, the first the msb, Gray-decoded."""
    g = (bits[0:len(bits) // 2 * 2:2].astype(int) << 1) | bits[1:len(bits) // 2 * 2:2]
    return np.asarray([level_of_gray[k] for k in range(4)])[g]


def levels_at(t, p, ui, t_s, symbols, jitter, f=None, n_pre=2):
    """v_n of a symbol stream sampled at t_s + jitter[n]; the first n_post and
    the last n_pre symbols lack neighbours and are returned as NaN."""
    a = LEVELS[np.asarray(symbols)]
    ks, _ = cursors(t, p, ui, t_s, n_pre)
    x = np.zeros(len(a))
    for k in ks:
        x += np.interp(t_s + jitter + k * ui, t, p, left=0.0, right=0.0) * np.roll(a, k)
    v = f(x) if f is not None else x
    v[:ks[-1]] = np.nan
    v[len(a) - n_pre:] = np.nan
    return v


def decide(v, symbols, thresholds, noise, therm_level):
    """Decided levels and margins of samples v. thresholds: (n, 3) per symbol,
    noise: (n, 3) draws for the lo, mid and hi slicers. Returns the levels and
    the inner margins (lower, upper; NaN where the level has no such side)."""
    s = np.asarray(symbols)
    d = (v[:, None] + noise) > thresholds
    therm = d[:, 0].astype(int) | d[:, 1].astype(int) << 1 | d[:, 2].astype(int) << 2
    levels = np.asarray(therm_level)[therm]
    n = np.arange(len(s))
    below = np.where(s >= 1, s - 1, 0)
    above = np.where(s <= 2, s, 2)
    lower = np.where(s >= 1, v + noise[n, below] - thresholds[n, below], np.nan)
    upper = np.where(s <= 2, thresholds[n, above] - v - noise[n, above], np.nan)
    return levels, lower, upper


def populations(symbols, lower, upper):
    """The six margin populations: (threshold j, side) -> margins; side 'upper
    level' holds the lower margins of level j+1, 'lower level' the upper
    margins of level j."""
    s = np.asarray(symbols)
    out = {}
    for j in range(3):
        out[(j, "upper level")] = lower[s == j + 1]
        out[(j, "lower level")] = upper[s == j]
    return out


def tail_fit(m, f_lo=1e-4, f_hi=1e-3, n_min=20):
    """Gaussian tail fitted on the Q scale to the lowest margins m:
    returns (mu, sigma, P(m < 0)). Points with F in [f_lo, f_hi] (at least
    n_min points from the bottom). Where more than f_lo of the margins are
    negative, P is their fraction and mu, sigma NaN."""
    m = np.sort(m[np.isfinite(m)])
    n = len(m)
    if n < 10 * n_min:
        raise ValueError(f"{n} margins are too few for a tail fit")
    below = float(np.mean(m < 0))
    if below >= f_lo:                         # errors within the fitted range: no extrapolation
        return math.nan, math.nan, below
    F = (np.arange(1, n + 1) - 0.5) / n
    lo = int(f_lo * n)
    hi = max(int(f_hi * n), lo + n_min)
    q = ndtri(F[lo:hi])
    slope, mu = np.polyfit(q, m[lo:hi], 1)    # m = mu + slope * q, slope = sigma > 0
    sigma = float(slope)
    if not sigma > 0:
        raise ValueError("margin tail does not fall on the Q scale: fit has no positive sigma")
    return float(mu), sigma, float(ndtr(-mu / sigma))


def ser_estimates(symbols, lower, upper, lower0, upper0, sigma_v):
    """The SER by the tail fit and by the mean Q (module doc), each a sum over
    the six populations weighted by their share of the symbols."""
    pops = populations(symbols, lower, upper)
    pops0 = populations(symbols, lower0, upper0)
    n_sym = len(symbols)
    fit, meanq = 0.0, 0.0
    for key, m in pops.items():
        share = len(m) / n_sym
        fit += share * tail_fit(m)[2]
        meanq += share * float(np.mean(ndtr(-pops0[key] / sigma_v)))
    return fit, meanq


def level_edges(t, p, ui, t_s, sigma_v, sigma_t, f=None, prob=1e-12, n_jitter=25, step=5e-5, span=5.0):
    """Lower and upper edges of the four levels at probability prob (module doc)."""
    z, w = jitter_grid(sigma_t, n_jitter, span)
    vs = [[] for _ in LEVELS]
    ps = [[] for _ in LEVELS]
    for wt, zj in zip(w, z):
        ks, c = cursors(t, p, ui, t_s + zj * sigma_t)
        vals, probs = isi_pdf(c[ks != 0], step)
        keep = probs * wt > prob * 1e-6
        for j, a in enumerate(LEVELS):
            v = a * c[ks == 0][0] + vals[keep]
            vs[j].append(f(v) if f is not None else v)
            ps[j].append(probs[keep] * wt)
    edges = []
    for j in range(4):
        v, pr = np.concatenate(vs[j]), np.concatenate(ps[j])
        pr = pr / pr.sum()
        lo = _solve(lambda x: float(np.dot(pr, ndtr((x - v) / sigma_v))), prob, v.min() - 20 * sigma_v, v.max())
        # P(v + e > x) = P(v + e > -y) rises with y = -x
        hi = -_solve(lambda y: float(np.dot(pr, ndtr((v + y) / sigma_v))), prob, -v.max() - 20 * sigma_v, -v.min())
        edges.append((lo, hi))
    return edges


def _solve(g, target, a, b, n=60):
    """x in [a, b] with g(x) = target, g rising."""
    for _ in range(n):
        m = 0.5 * (a + b)
        if g(m) < target:
            a = m
        else:
            b = m
    return 0.5 * (a + b)


def stat_eye_heights(t, p, ui, t_s, sigma_v, sigma_t, f=None, prob=1e-12):
    """Heights of the three statistical eyes at probability prob (negative: shut)."""
    e = level_edges(t, p, ui, t_s, sigma_v, sigma_t, f, prob)
    return [e[j + 1][0] - e[j][1] for j in range(3)]


def crossings(offsets, values, level):
    """The offsets either side of 0 at which values fall to `level` (linear
    interpolation); None where the scan does not reach it."""
    d = np.asarray(offsets, float)
    y = np.asarray(values, float)
    c = int(np.argmin(np.abs(d)))
    if y[c] < level:
        return 0.0, 0.0
    out = []
    for step in (-1, 1):
        i = c
        while 0 <= i + step < len(d) and y[i + step] >= level:
            i += step
        if not 0 <= i + step < len(d):
            out.append(None)
            continue
        j = i + step
        out.append(float(d[i] + (level - y[i]) * (d[j] - d[i]) / (y[j] - y[i])))
    return tuple(out)

