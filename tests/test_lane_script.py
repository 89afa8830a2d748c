"""Guards of the lane script (bench/lane.py): it exits non-zero with a clear
message when its inputs are missing or ngspice fails; the level plan's
L3 + ISI guard (DR-1). Inputs are in tests/cases/."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_lane(args, env_extra, tmp_path, drop=()):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_") and k not in drop}
    env.update(env_extra)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "lane.py")] + args
                          + ["--work", str(tmp_path / "work")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_missing_header_exits_nonzero(tmp_path):
    r = run_lane(["blocks"], {}, tmp_path)
    assert r.returncode != 0
    assert "SIGNOFF_HEADER" in r.stderr


def test_missing_header_file_exits_nonzero(tmp_path):
    r = run_lane(["lane"], {"SIGNOFF_HEADER": str(tmp_path / "nothing.spice"),
                            "SIGNOFF_NETLIST": str(CASES / "broken_cells.spice"),
                            "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}, tmp_path)
    assert r.returncode != 0
    assert "does not exist" in r.stderr


def test_failed_ngspice_run_exits_nonzero(tmp_path):
    header = tmp_path / "header.spice"
    sys.path.insert(0, str(ROOT))
    from bench.ngspice import dev_header
    header.write_text(dev_header("tt"))
    r = run_lane(["blocks"], {"SIGNOFF_HEADER": str(header),
                              "SIGNOFF_NETLIST": str(CASES / "broken_cells.spice"),
                              "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
                              "SIGNOFF_TEMP": "25"}, tmp_path)
    assert r.returncode != 0
    assert "ngspice failed" in r.stderr


def test_l3_overflow_stops_blocks():
    """DR-1: L3 + ISI beyond 300 mV at the slicer stops `blocks` with a message."""
    sys.path.insert(0, str(ROOT))
    from bench.blocks import check_level_plan
    from bench.decks_lane import BenchError
    check_level_plan(0.240, 0.055)
    with pytest.raises(BenchError, match=r"L3 \+ ISI = 305\.0 mV .* exceeds 300 mV"):
        check_level_plan(0.250, 0.055)


def test_quiet_lane_leaves_out_the_slicer_bank(tmp_path):
    """The DC, ac and noise decks' lane: lane/lane.sp without its slicer
    instance, everything else the same, the bank's load as two capacitors."""
    sys.path.insert(0, str(ROOT))
    from bench.decks_lane import Lane
    lane = Lane.__new__(Lane)
    lane.work = tmp_path
    text = lane.quiet_lane().read_text()
    src = (ROOT / "lane" / "lane.sp").read_text()
    body = [ln for ln in text.splitlines() if not ln.startswith("*")]
    assert not any(ln.split()[-1] == "slicers" for ln in body if ln.split())
    assert ".subckt lane_quiet padp padn ph0 ph1 ph2 ph3 en" in text and ".ends lane_quiet" in text
    for ln in src.splitlines():
        if ln.startswith(("Xafe", "Xd")):
            assert ln in text
    assert "Cbankp ainp vss 340f" in text and "Rsr12 sr12 vss 1meg" in text


def test_breakpoints_put_a_time_point_on_each_instant(tmp_path):
    """The lane's transient samples on computed points (DR-50): ngspice ends a
    step on each corner of the zero source at the lane's step cap, and the
    analysis stops on an instant between points."""
    sys.path.insert(0, str(ROOT))
    import numpy as np
    from bench.decks_lane import LANE_TMAX, BenchError, Lane
    from bench.lane import check_on_points
    instants = [0.1234e-9, 0.5678e-9, 1.0001e-9, 2.3456e-9]
    deck = "\n".join(["* breakpoints", "V1 a 0 SIN(0 1 1e9)", "R1 a b 1k", "C1 b 0 100f",
                      Lane.breakpoints(None, instants), ".control",
                      f"tran {LANE_TMAX:.3e} 3n 0 {LANE_TMAX:.3e}", "wrdata t.txt v(b)", ".endc", ".end", ""])
    (tmp_path / "t.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, check=True)
    t = np.loadtxt(tmp_path / "t.txt")[:, 0]
    check_on_points(t, np.array(instants))
    j = np.searchsorted(t, instants[1])
    with pytest.raises(BenchError, match="breakpoint was missed"):
        check_on_points(t, np.array([instants[0], (t[j] + t[j + 1]) / 2]))


def test_symbol_pwl_has_no_corner_at_a_repeated_symbol():
    """The far-end source: each symbol held from its edge, SRC_EDGE edges, and no
    corner (a breakpoint) where a symbol repeats."""
    sys.path.insert(0, str(ROOT))
    import numpy as np
    from bench.decks_lane import SRC_AMP, SRC_EDGE, T_SRC, UI, symbol_pwl
    levels = [1 / 3, 1 / 3, -1, -1, -1, 1, 1 / 3]
    pwl = symbol_pwl(levels)
    t, v = np.array(pwl).T
    assert np.all(np.diff(t) > 0) and len(pwl) == 2 + 1 + 2 * 3
    for n, a in enumerate(levels):
        mid = T_SRC + n * UI + SRC_EDGE + (UI - SRC_EDGE) / 2
        assert np.interp(mid, t, v) == a * SRC_AMP
    for n in (1, 3, 4):                   # the repeats
        assert not np.any(np.isclose(t, T_SRC + n * UI + SRC_EDGE, rtol=0, atol=1e-15))
