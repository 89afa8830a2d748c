"""The afe_offset bench without the kit: its figures from printed operating
points, the points its control block asks for, and the temperature check."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import afe_offset  # noqa: E402
from bench.decks_lane import BenchError  # noqa: E402


def printed(offset, gain, train=None):
    """What the deck prints for an AFE of this offset (mV) and DC gain."""
    small = afe_offset.SMALL * 1e3 * 0.95     # the pads see the far end through 2 x 50 ohm
    figs = {"afe_offset_signed_mv": offset, "afe_cm_v": 0.93, "pad_diff_uv": 4.7,
            "out_pos_mv": offset + gain * small, "pad_pos_mv": small,
            "out_neg_mv": offset - gain * small, "pad_neg_mv": -small}
    figs.update({f"delvto_{n}_uv": 100.0 for n in afe_offset.PAIRS})
    if train is not None:
        figs["afe_offset_train_signed_mv"] = train
    return figs


def test_offset_gain_and_drift():
    res = afe_offset.results(printed(-6.2, 0.63, train=-5.0), 105.0)
    assert res["afe_offset_mv"] == pytest.approx(6.2)
    assert res["afe_offset_signed_mv"] == pytest.approx(-6.2)
    assert res["afe_gain_dc"] == pytest.approx(0.63)
    assert res["afe_offset_pad_mv"] == pytest.approx(-6.2 / 0.63)
    assert res["afe_offset_train_signed_mv"] == pytest.approx(-5.0)
    assert res["afe_offset_drift_mv"] == pytest.approx(-1.2)


def test_at_25_c_the_offset_is_the_calibrations():
    res = afe_offset.results(printed(3.0, 0.63), 25.0)
    assert res["afe_offset_train_signed_mv"] == res["afe_offset_signed_mv"] == 3.0
    assert res["afe_offset_drift_mv"] == 0.0


def test_missing_25_c_point_fails():
    with pytest.raises(BenchError):
        afe_offset.results(printed(3.0, 0.63), -40.0)


def test_no_signal_path_fails():
    with pytest.raises(BenchError):
        afe_offset.results(printed(3.0, 0.0), 25.0)


@pytest.mark.parametrize("temp, points", [(25.0, 3), (105.0, 4), (-40.0, 4)])
def test_control_points(temp, points):
    lines = afe_offset.control(temp).splitlines()
    assert lines.count("op") == points
    if points == 4:
        # the 25 C point with the far end idle again
        last = len(lines) - 1 - lines[::-1].index("op")
        assert lines[last - 2:last] == ["option temp=25", "alter vd dc = 0"]


def log(temps):
    return "\n".join(f"Doing analysis at TEMP = {t:f} and TNOM = 27.000000" for t in temps)


def test_temperatures_checked():
    afe_offset.check_temps(log([105, 105, 105, 25]), 105.0)
    afe_offset.check_temps(log([25, 25, 25]), 25.0)
    for temps in ([105, 105, 105], [25, 25, 25, 25], [105, 105, 25, 25]):
        with pytest.raises(BenchError):
            afe_offset.check_temps(log(temps), 105.0)
