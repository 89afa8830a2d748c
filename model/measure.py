"""Measurements on sampled waveforms: levels, eyes, width, energy, latency, timing.

Levels (DR-17). Samples v_n of symbols s_n (levels 0..3, a_n their values)
are fitted by least squares to four level terms plus the ISI cursors:

    v_n = sum_j L_j [s_n = j] + sum_(k in K) c_k a_(n-k),   K = -n_pre..n_post, k != 0,

so that the pattern's own ISI does not skew the levels. The level ratio is
the smallest over the largest of the three spacings L_(j+1) - L_j.

Eye at the thresholds (DR-35): each phase's samples against that phase's own
thresholds T_j (its slicers' DAC references less their trims),

    eye_j = 2 min( min{v_n : s_n = j+1} - T_j,  T_j - max{v_n : s_n = j} ).
"""
import numpy as np

from model.link import LEVELS, eye_margins


def level_fit(v, symbols, n_pre=1, n_post=20):
    """Fitted levels L0..L3 and ISI cursors {k: c_k} of samples v of a symbol
    sequence `symbols` (consecutive symbols; samples at the sequence's ends
    whose neighbours are missing are left out)."""
    v = np.asarray(v, dtype=float)
    s = np.asarray(symbols)
    if len(v) != len(s):
        raise ValueError(f"{len(v)} samples against {len(s)} symbols")
    ks = [k for k in range(-n_pre, n_post + 1) if k != 0]
    rows = np.arange(n_post, len(s) - n_pre)
    if len(rows) < 4 + len(ks) + 8:
        raise ValueError(f"{len(rows)} usable samples are too few for {4 + len(ks)} terms")
    a = LEVELS[s]
    cols = [(s[rows] == j).astype(float) for j in range(4)] + [a[rows - k] for k in ks]
    m = np.stack(cols, axis=1)
    if np.linalg.matrix_rank(m) < m.shape[1]:
        raise ValueError("level fit is singular: the pattern does not separate levels and cursors")
    sol, *_ = np.linalg.lstsq(m, v[rows], rcond=None)
    return [float(x) for x in sol[:4]], dict(zip(ks, (float(x) for x in sol[4:])))


def threshold_eyes(v, symbols, phases, thresholds):
    """The three eyes of each phase at its thresholds: thresholds[p] is phase
    p's (low, mid, high); returns one list of three a phase."""
    v, s, ph = np.asarray(v, float), np.asarray(symbols), np.asarray(phases)
    out = []
    for p, th in enumerate(thresholds):
        sel = ph == p
        missing = [j for j in range(4) if not np.any(s[sel] == j)]
        if missing:
            raise ValueError(f"phase {p} sampled no symbol of level(s) {missing}: its eye is unmeasured")
        out.append(eye_margins(v[sel], s[sel], th))
    return out


def level_ratio(levels):
    """Smallest over largest spacing of four ascending levels."""
    s = np.diff(np.asarray(levels, dtype=float))
    if np.any(s <= 0):
        raise ValueError(f"levels are not ascending: {levels}")
    return float(s.min() / s.max())


def raw_means(v, symbols):
    s = np.asarray(symbols)
    return [float(np.asarray(v)[s == j].mean()) for j in range(4)]


def open_width(offsets, is_open):
    """Width of the open run of offsets that contains offset 0 (0 if shut there)."""
    offsets = np.asarray(offsets, dtype=float)
    is_open = np.asarray(is_open, dtype=bool)
    c = int(np.argmin(np.abs(offsets)))
    if not is_open[c]:
        return 0.0
    lo = hi = c
    while lo > 0 and is_open[lo - 1]:
        lo -= 1
    while hi < len(offsets) - 1 and is_open[hi + 1]:
        hi += 1
    if lo == 0 or hi == len(offsets) - 1:
        raise ValueError("eye open to the end of the scanned range: width unmeasured")
    return float(offsets[hi] - offsets[lo] + (offsets[1] - offsets[0]))


def eye_width(t, v, t_samples, symbols, threshold, upper, step=5e-12, span=400e-12):
    """Width of the eye at `threshold` around the sampling instants: offsets
    at which every symbol in `upper` lies above and every other below."""
    s = np.asarray(symbols)
    up = np.isin(s, list(upper))
    offsets = np.arange(-span, span + step / 2, step)
    is_open = []
    for d in offsets:
        x = np.interp(np.asarray(t_samples) + d, t, v)
        is_open.append(x[up].min() > threshold and x[~up].max() < threshold)
    return open_width(offsets, is_open)


def average_power(t, i, vdd, t0, t1):
    """Mean supply power over [t0, t1] from the supply current i(t)."""
    t = np.asarray(t, dtype=float)
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise ValueError("no current samples in the energy window")
    return float(np.trapezoid(np.asarray(i)[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd)


def energy_per_bit(power, bit_rate):
    return power / bit_rate


def crossing(t, v, level, rising=True, after=None):
    """First crossing of `level` (linearly interpolated), optionally after a time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    for i in idx:
        if above[i + 1] != rising:
            continue
        tx = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if after is None or tx >= after:
            return float(tx)
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def pulse_arrival(t, p):
    """Time at which a pulse first reaches half its peak (its 50 % point)."""
    return crossing(t, p, 0.5 * float(np.max(p)), rising=True)


def analog_delay(edge_times, sample_times, pad_times, counted=None):
    """Largest delay from a symbol's pad time to the output edge that its
    decision causes: each edge belongs to the last sampling instant before it;
    pad_times[i] is the pad time of the symbol sampled at sample_times[i].
    Edges that belong to a sample with counted[i] False are left out."""
    st = np.asarray(sample_times, dtype=float)
    order = np.argsort(st)
    st, pt = st[order], np.asarray(pad_times, dtype=float)[order]
    ok = np.ones(len(st), bool) if counted is None else np.asarray(counted, bool)[order]
    worst = None
    for te in edge_times:
        i = int(np.searchsorted(st, te)) - 1
        if i < 0 or not ok[i]:
            continue
        d = te - pt[i]
        worst = d if worst is None else max(worst, d)
    if worst is None:
        raise ValueError("no output edge follows a sampling instant: analog delay unmeasured")
    return float(worst)
