"""The lane benches' plots (PNG, Agg)."""
import numpy as np


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def pulses(path, corner, curves, t_clocked):
    """Pulse responses at the slicer inputs, the head and the tail magnified:
    curves = [(label, t, p), ...]; clocked to t_clocked, unclocked beyond."""
    plt = pyplot()
    fig, (ax, az) = plt.subplots(1, 2, figsize=(8, 3.2), gridspec_kw=dict(width_ratios=[2, 3]))
    for label, t, p in curves:
        ax.plot(t * 1e9, p * 1e3, label=label, lw=0.9)
        az.plot(t * 1e9, p * 1e3, lw=0.9)
    ax.set_xlim(0, 12)
    az.set_xlim(8, max(t[-1] for _, t, _ in curves) * 1e9)
    late = max(np.max(np.abs(p[t > 8e-9])) for _, t, p in curves) * 1e3
    az.set_ylim(-1.2 * late, 1.2 * late)
    az.axvline(t_clocked * 1e9, color="grey", lw=0.6, ls="--")
    for a in (ax, az):
        a.set_xlabel("ns after the far-end symbol's edge")
        a.grid(alpha=0.3)
    ax.set_ylabel("mV at the slicer inputs")
    az.set_title(f"tail; clocked to {t_clocked * 1e9:.0f} ns (dashed), unclocked beyond", fontsize=9)
    ax.set_title(f"pulse response, one L3 symbol, {corner}", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def bathtub(paths, corner, temp, ui, curves):
    """SER against sampling offset: curves = [(label, offsets_s, ser), ...]."""
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    for label, d, s in curves:
        ax.semilogy(np.asarray(d) / ui, np.maximum(s, 1e-20), label=label)
    ax.axhline(1e-12, color="k", lw=0.6, ls="--")
    ax.set_ylim(1e-20, 1)
    ax.set_xlabel("sampling offset from the chosen PHASE (UI)")
    ax.set_ylabel("symbol error rate (model)")
    ax.set_title(f"bathtub, {corner}, {temp:g} C, trained codes, 8 ps rms jitter", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    fig.tight_layout()
    for p in paths:
        fig.savefig(p, dpi=80)
    plt.close(fig)


def eye(path, corner, ui, t, vs, ts, sym, thresholds):
    """Two UI of the transient folded on the sampling instants, with the thresholds."""
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    grid = np.linspace(-ui, ui, 161)
    colours = ["#1f77b4", "#2ca02c", "#ff7f0e", "#d62728"]
    for tc, lv in zip(ts, sym):
        ax.plot(grid * 1e12, np.interp(tc + grid, t, vs) * 1e3, color=colours[lv], lw=0.4, alpha=0.5)
    for th in thresholds:
        ax.axhline(th * 1e3, color="k", lw=0.6, ls="--")
    ax.axvline(0, color="grey", lw=0.6)
    ax.set_xlabel("ps from the sampling instant")
    ax.set_ylabel("mV, slicer inputs (differential)")
    ax.set_title(f"eye at the slicer inputs, {corner}, PRBS7Q, transistors", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
