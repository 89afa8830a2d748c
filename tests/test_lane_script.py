"""Guards of the lane script (bench/lane.py): it exits non-zero with a clear
message when its inputs are missing, when ngspice fails, and when the level
plan's L3 + ISI limit is exceeded (DR-1). Inputs are in tests/cases/."""
import os
import subprocess
import sys
from pathlib import Path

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


def test_l3_overflow_stops_blocks(tmp_path):
    r = run_lane(["blocks", "--behavioural"], {"LANE_LEVELS_DIR": str(CASES / "l3_overflow")},
                 tmp_path)
    assert r.returncode != 0, r.stdout
    assert "L3 + ISI" in r.stderr and "exceeds 300 mV" in r.stderr
