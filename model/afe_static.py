"""The AFE's static nonlinearity, y = f(x).

From the lane's DC transfer (far-end differential source v_src against the
slicer-input voltage y), with g0 = dy/dv_src at v_src = 0:

    x = g0 * v_src,    y = f(x).

x is what a linear AFE would give, so f applied to the superposed pulse
responses (a Wiener model: linear dynamics, then the static curve) adds the
compression that a small-signal pulse leaves out. Outside the swept range f
continues with its end slopes. Take the sweep in band: an open DC sweep sees
gain1 with its shelf's DC degeneration and reads its distortion about 1.8 x
too low, so the sweep shorts the shelf's capacitor (or use `from_pattern`).

From a pattern response instead (`from_pattern`): x is the prediction of the
pattern's best linear pulse and f the odd cubic that takes x to the samples,
fitted about the sampling instants, where the levels are read.
"""
import numpy as np


def from_dc_sweep(v_src, y):
    """(x_v, y_v) of f from a DC sweep; y offset-free (y(0) = 0)."""
    v_src = np.asarray(v_src, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(v_src)
    v_src, y = v_src[order], y[order]
    y0 = float(np.interp(0.0, v_src, y))
    k = int(np.argmin(np.abs(v_src)))
    lo, hi = max(k - 1, 0), min(k + 1, len(v_src) - 1)
    g0 = (y[hi] - y[lo]) / (v_src[hi] - v_src[lo])
    if not g0 > 0:
        raise ValueError(f"DC transfer has no positive small-signal gain at 0 (g0 = {g0:g})")
    return g0 * v_src, y - y0, g0


def from_pattern(x, y, n=41):
    """(x_v, y_v) of f fitted to samples y of a pattern response against x,
    the best linear pulse's prediction of them: the odd cubic
    y = b1*x + b3*x^3 (+ the offset, dropped) by least squares, tabled over
    the range of x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    (b1, b3, _), *_ = np.linalg.lstsq(np.stack([x, x ** 3, np.ones(len(x))], axis=1), y, rcond=None)
    x_v = np.linspace(-np.abs(x).max(), np.abs(x).max(), n)
    y_v = b1 * x_v + b3 * x_v ** 3
    if not b1 > 0 or np.any(np.diff(y_v) <= 0):
        raise ValueError(f"pattern fit of f is not rising over the samples (b1 = {b1:g}, b3 = {b3:g})")
    return x_v, y_v


def curve(x_v, y_v):
    """f as a function: interpolation inside the sweep, end slopes outside."""
    x_v = np.asarray(x_v, dtype=float)
    y_v = np.asarray(y_v, dtype=float)
    if len(x_v) < 3 or np.any(np.diff(x_v) <= 0):
        raise ValueError("static curve needs at least three ascending x points")
    s_lo = (y_v[1] - y_v[0]) / (x_v[1] - x_v[0])
    s_hi = (y_v[-1] - y_v[-2]) / (x_v[-1] - x_v[-2])

    def f(x):
        x = np.asarray(x, dtype=float)
        y = np.interp(x, x_v, y_v)
        y = np.where(x < x_v[0], y_v[0] + s_lo * (x - x_v[0]), y)
        return np.where(x > x_v[-1], y_v[-1] + s_hi * (x - x_v[-1]), y)
    return f


def static_level_ratio(f, l3):
    """Smallest over largest spacing of f at the four ideal levels of L3."""
    y = f(np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0]) * l3)
    s = np.diff(y)
    return float(s.min() / s.max())

