"""model/equaliser.py: known answers, no simulator."""
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import equaliser as eq  # noqa: E402
from model import link  # noqa: E402

SYNTHETIC = eq.Shape(ctle_gain=0.47, ctle_zero=380e6, ctle_pole1=1.21e9, ctle_pole2=2.74e9,
                     dip_pole=118e6, dip_db=0.35, shelf_zero=22e6, shelf_depth_db=2.8,
                     gain1=1.31, gain1_pole=2.6e9, lift_zero=1.8e9, lift_db=1.5, gain2=1.18,
                     gain2_pole=3.4e9)
# the whole AFE's fit takes the CTLE's second pole and the gains' poles as one
SYNTHETIC_AFE = replace(SYNTHETIC, ctle_pole2=2.8e9, gain1_pole=2.8e9, gain2_pole=2.8e9)
F_AC = np.logspace(6, np.log10(20e9), 431)          # ac dec 100, 1 MHz..20 GHz


def one_pole_pulse(tau, t_symbol):
    """A rectangular symbol 0..T through 1 / (1 + jw tau), on the model's pulse grid."""
    n = int(round(eq.WINDOW / eq.DT))
    f = np.fft.rfftfreq(n, eq.DT)
    rect = t_symbol * np.sinc(f * t_symbol) * np.exp(-1j * math.pi * f * t_symbol)
    return eq.waveform(rect / (1 + 2j * math.pi * f * tau) * np.exp(-2j * math.pi * f * eq.T_LAUNCH), n)


@pytest.mark.parametrize("tau", [200e-12, 400e-12, 800e-12])
def test_one_pole_cursors(tau):
    """Sampled at the symbol's end T: c_0 = 1 - e^(-T/tau), c_k = c_0 e^(-k T/tau), no precursor."""
    t, p = one_pole_pulse(tau, eq.UI)
    ks, c = link.cursors(t, p, eq.UI, eq.T_LAUNCH + eq.UI, n_pre=2, n_post=6)
    a = math.exp(-eq.UI / tau)
    want = np.where(ks >= 0, (1 - a) * a ** np.maximum(ks, 0), 0.0)
    want[ks == -1] = 0.0
    assert np.allclose(c, want, atol=2e-3)


@pytest.mark.parametrize("tau", [250e-12, 400e-12])
def test_one_pole_figures(tau):
    """A one-pole pulse is best sampled at the symbol's end T (later, every cursor falls
    alike and a precursor grows): there the cursors are p(T + kT) and the worst case is
    1 - 3 sum_(k>=1) c_k / c_0 = 1 - 3 e^(-a) / (1 - e^(-a)), a = T/tau."""
    t, p = one_pole_pulse(tau, eq.UI)
    fig = eq.figures_of_pulse(t, p)
    assert fig.t_sample == pytest.approx(eq.UI, abs=2 * eq.DT)
    a = math.exp(-eq.UI / tau)
    assert fig.main == pytest.approx(1 - a, abs=2e-3)
    assert fig.cursor(1) == pytest.approx((1 - a) * a, abs=2e-3)
    assert fig.cursor(-1) == pytest.approx(0.0, abs=2e-3)
    assert fig.worst == pytest.approx(1 - 3 * a / (1 - a), abs=3e-3)


def test_eye_figures_two_post_cursors():
    """PRBS7Q holds every three-symbol window, so with two post-cursors the pattern eye
    is the worst case: (2/3 - 2 (0.10 + 0.05)) / (2/3) = 0.55 for both."""
    ks = np.arange(-2, 5)
    c = np.array([0.0, 0.0, 1.0, 0.10, -0.05, 0.0, 0.0])
    opening, worst = eq.eye_figures(ks, c)
    assert opening == pytest.approx(0.55, abs=1e-9)
    assert worst == pytest.approx(0.55, abs=1e-9)
    assert eq.eye_figures(ks, np.array([0, 0, 1.0, 0, 0, 0, 0])) == pytest.approx((1.0, 1.0))


def test_form_values():
    """The form's parts at their corner frequencies."""
    assert abs(eq.shelf(np.array([0.0]), 25e6, 3.0)[0]) == pytest.approx(10 ** (-3 / 20))
    assert abs(eq.shelf(np.array([1e12]), 25e6, 3.0)[0]) == pytest.approx(1.0, abs=1e-4)
    assert abs(eq.ctle(np.array([0.0]), 0.5, 4e8, 1.3e9, 2.5e9)[0]) == pytest.approx(0.5)
    assert abs(eq.stage(np.array([3e9]), 1.0, 3e9)[0]) == pytest.approx(1 / math.sqrt(2))
    assert abs(eq.dip(np.array([0.0]), 125e6, 0.3)[0]) == pytest.approx(1.0)
    assert abs(eq.dip(np.array([1e12]), 125e6, 0.3)[0]) == pytest.approx(10 ** (-0.3 / 20), abs=1e-4)
    # the CTLE's boost at 625 MHz on its own: |1 + j f/fz| / (|1 + j f/fp1| |1 + j f/fp2|)
    alone = replace(eq.IDEAL, shelf_depth_db=0.0, gain1_pole=1e15, gain2_pole=1e15)
    f = 625e6
    want = 20 * math.log10(math.hypot(1, f / 400e6) / (math.hypot(1, f / 1.3e9) * math.hypot(1, f / 2.5e9)))
    assert eq.boost_db(alone) == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("part, features", [("ctle", ("dip",)), ("gain1", ("shelf", "lift")), ("gain2", ())])
def test_fit_recovers_part(part, features):
    """Each part's zero, poles, dip, shelf, lift and gain from its synthetic response, from IDEAL."""
    h = SYNTHETIC.part(part, F_AC)
    out = eq.fit_features(F_AC, h, part, features, [eq.IDEAL])
    assert out["kept"] == features and out["rms_db"] < 1e-5 and out["rms_deg"] < 1e-4
    for name in eq.FREE[part] + sum((eq.FEATURES[ft][0] for ft in features), ()):
        assert getattr(out["shape"], name) == pytest.approx(getattr(SYNTHETIC, name), rel=1e-4)


def test_fit_recovers_afe():
    """The whole AFE's form from its synthetic response through figures(): the frequencies,
    the dip, the shelf, the lift and the DC gain come back, and the form's figures equal
    the response's own."""
    out = eq.figures(F_AC, SYNTHETIC_AFE.response(F_AC))
    shape = out["shape"]
    assert out["kept"] == ("dip", "shelf", "lift")
    assert out["rms_db"] < 1e-4 and out["rms_deg"] < 1e-3
    for name in ("ctle_zero", "ctle_pole1", "ctle_pole2", "gain1_pole", "gain2_pole", "dip_pole", "dip_db",
                 "shelf_zero", "shelf_depth_db", "lift_zero", "lift_db"):
        assert getattr(shape, name) == pytest.approx(getattr(SYNTHETIC_AFE, name), rel=1e-3)
    dc = lambda s: abs(s.response(np.array([0.0]))[0])  # noqa: E731
    assert dc(shape) == pytest.approx(dc(SYNTHETIC_AFE), rel=1e-4)
    assert out["form"].opening == pytest.approx(out["response"].opening, abs=0.005)
    assert out["form"].worst == pytest.approx(out["response"].worst, abs=0.005)


def test_fit_afe_apart_poles():
    """With the CTLE's second pole and the gains' poles apart (2.6, 2.74, 3.4 GHz) the one
    pole of the whole AFE's fit lies among them and the figures hold."""
    out = eq.figures(F_AC, SYNTHETIC.response(F_AC))
    assert 2.6e9 < out["shape"].gain1_pole < 3.4e9
    assert out["rms_db"] < 0.01
    assert out["form"].opening == pytest.approx(out["response"].opening, abs=0.005)
    assert out["form"].worst == pytest.approx(out["response"].worst, abs=0.005)


@pytest.mark.parametrize("drop", [("dip_db",), ("shelf_depth_db",), ("lift_db",),
                                  ("dip_db", "shelf_depth_db", "lift_db")])
def test_fit_without_features(drop):
    """A response without a dip, a shelf or a lift is fitted without it (depth 0), not with
    one of a few hundredths of a dB."""
    out = eq.figures(F_AC, replace(SYNTHETIC_AFE, **{d: 0.0 for d in drop}).response(F_AC))
    for d in drop:
        assert getattr(out["shape"], d) == 0.0
    assert len(out["kept"]) == 3 - len(drop)
    assert out["shape"].ctle_zero == pytest.approx(380e6, rel=1e-3)


def test_window_does_not_fold():
    """Cursors -4..+122 of the plan's shape on the 1.6 us window and on twice it agree to
    1e-3 of the main cursor."""
    base = eq.shape_figures(eq.IDEAL)
    old = eq.WINDOW
    try:
        eq.WINDOW = 2 * old
        eq._grid.clear()
        longer = eq.shape_figures(eq.IDEAL)
    finally:
        eq.WINDOW = old
        eq._grid.clear()
    assert longer.t_sample == pytest.approx(base.t_sample, abs=eq.DT)
    assert np.abs(longer.cursors - base.cursors).max() < 1e-3 * base.main


def test_corner_deck():
    """The corner's deck: afe_ac behind the corner's model lines, the four responses
    written as real and imaginary columns before .endc."""
    deck = eq.corner_deck("ss_hot")
    assert "cornerMOSlv.lib mos_ss" in deck and ".temp 105" in deck
    assert deck.index("wrdata responses.txt h1_re h1_im h2_re h2_im h3_re h3_im hp_re hp_im") \
        < deck.index(".endc")
    assert deck.count(".endc") == 1
