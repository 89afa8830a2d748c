"""The flow bench's readers of the flow's and the timer's logs and the kit's DRC results."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench.flow import clock, densities, drc_markers, orfs_stages, timing, with_instances  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

ELAPSED = "Elapsed time: {}[h:]min:sec. CPU time: user {} sys {} (99%). Peak memory: 1000KB.\n"
DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>'M1.j'</name></category></categories>
 {items}
</report-database>
"""
ITEM = "<item><category>{}</category><cell>rx_top</cell><values><value>box: (0,0;1,1)</value></values></item>"


def test_clock():
    assert clock("0:20.75") == pytest.approx(20.75)
    assert clock("9:01.00") == pytest.approx(541.0)
    assert clock("1:02:03.5") == pytest.approx(3723.5)


def test_stages_sum_by_number(tmp_path):
    (tmp_path / "5_1_grt.log").write_text("routing\n" + ELAPSED.format("0:42.44", "100.57", "2.56"))
    (tmp_path / "5_2_route.log").write_text(ELAPSED.format("9:01.00", "1889.16", "5.51"))
    (tmp_path / "6_1_merge.log").write_text(ELAPSED.format("0:09.40", "8.46", "0.72") + ELAPSED.format("0:01.00", "1", "0"))
    (tmp_path / "2_1_floorplan.log").write_text("no time line\n")
    stages = orfs_stages(tmp_path)
    assert set(stages) == {"5", "6"}
    assert stages["5"] == pytest.approx((583.44, 1997.8))
    assert stages["6"] == pytest.approx((10.4, 10.18))


def test_markers_by_rule(tmp_path):
    items = "<items>" + ITEM.format("'M1.j'") + ITEM.format("'M1.j'") + ITEM.format("'AFil.g'") + "</items>"
    (tmp_path / "rx_top_full.lyrdb").write_text(DATABASE.format(items=items))
    rules = drc_markers(tmp_path, "done\n")
    assert rules == {"M1.j": 2, "AFil.g": 1}


def test_no_markers_is_zero(tmp_path):
    (tmp_path / "rx_top_full.lyrdb").write_text(DATABASE.format(items="<items/>"))
    assert sum(drc_markers(tmp_path, "done\n").values()) == 0


@pytest.mark.parametrize("case", ["no items", "no database", "two databases", "crashed part", "unnamed rule"])
def test_unread_results_fail(tmp_path, case):
    log = "done\n"
    if case == "no items":
        (tmp_path / "a.lyrdb").write_text(DATABASE.format(items=""))
    elif case == "two databases":
        (tmp_path / "a.lyrdb").write_text(DATABASE.format(items="<items/>"))
        (tmp_path / "b.lyrdb").write_text(DATABASE.format(items="<items/>"))
    elif case == "crashed part":
        (tmp_path / "a.lyrdb").write_text(DATABASE.format(items="<items/>"))
        log = "ERROR | density generated an exception: killed\n"
    elif case == "unnamed rule":
        (tmp_path / "a.lyrdb").write_text(DATABASE.format(items="<items><item><cell>x</cell></item></items>"))
    with pytest.raises(SystemExit):
        drc_markers(tmp_path, log)


DENSITY_LOG = """2026-12-21 09:54:10 +0000: Memory Usage (504560K) : Total Area     = 371953.61 um^2
2026-12-21 09:54:10 +0000: Memory Usage (504560K) : Activ      Density % = 33.84%  [Min = 35.00%,  Max = 55.00%]
2026-12-21 09:54:10 +0000: Memory Usage (504560K) : Metal2     Density % = 30.59%  [Min = 35.00%,  Max = 60.00%]
"""


def test_densities_by_layer():
    assert densities(DENSITY_LOG) == {"Activ": 33.84, "Metal2": 30.59}


def test_no_densities_fail():
    with pytest.raises(SystemExit):
        densities("done\n")


def test_instances_end_the_top_circuit():
    cdl = ".SUBCKT cell A\n.ENDS cell\n.SUBCKT top A\nX1 A cell\n.ENDS top\n"
    out = with_instances(cdl, "top", ["XD1 VDD VSS sg13g2_decap_4"])
    assert out.endswith("X1 A cell\nXD1 VDD VSS sg13g2_decap_4\n.ENDS top\n")
    with pytest.raises(SystemExit):
        with_instances(cdl.replace(".ENDS top", ""), "top", [])


def test_timing_of_a_normal_run():
    setup, hold, electrical = timing((CASES / "flow_sta_normal.log").read_text())
    # Setup at the slow library, hold at the fast
    assert setup == pytest.approx(0.224194)
    assert hold == pytest.approx(0.112253)
    assert electrical == 0


def test_timing_worst_of_both_corners():
    log = ("constrained 1\nelectrical_violations slew 1 capacitance 2 fanout 3\n"
           "setup_slack_ns slow 0.5\nhold_slack_ns slow 0.05\nsetup_slack_ns fast 0.2\nhold_slack_ns fast 0.3\n")
    assert timing(log) == (pytest.approx(0.2), pytest.approx(0.05), 6)


@pytest.mark.parametrize("case, why", [("flow_sta_no_path.log", "no path"),
                                       ("flow_sta_unconstrained.log", "unconstrained endpoints: 1 (")])
def test_timing_without_a_figure(case, why, capsys):
    with pytest.raises(SystemExit):
        timing((CASES / case).read_text())
    assert why in capsys.readouterr().out


def test_unconstrained_slack_fails(capsys):
    # The normal log with OpenSTA's slack of no path at one corner
    log = re.sub(r"^setup_slack_ns fast .*$", "setup_slack_ns fast 1.0000000433293989e+39",
                 (CASES / "flow_sta_normal.log").read_text(), flags=re.M)
    with pytest.raises(SystemExit):
        timing(log)
    assert "no constrained path" in capsys.readouterr().out


@pytest.mark.parametrize("drop", ["constrained", "electrical_violations", "hold_slack_ns fast"])
def test_timing_missing_line_fails(drop):
    log = "".join(line for line in (CASES / "flow_sta_normal.log").read_text().splitlines(True)
                  if not line.startswith(drop))
    with pytest.raises(SystemExit):
        timing(log)
