"""ngspice's numerical stops, and slicer_cal's integration and reads on recorded samples."""
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import slicer_cal  # noqa: E402
from bench.ngspice import NumericalStop, SimError, dev_header, run_deck  # noqa: E402

CASE = ROOT / "tests" / "cases" / "slicer_cal_stop.sp"
SLICER_292 = ROOT / "tests" / "cases" / "slicer_cal_292_slicer.sp"
DECK = "* rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 10p 10n\nlet vb = v(b)[length(time) - 1]\necho \"vb = $&vb\"\n.endc\n.end\n"


def fake_ngspice(folder, err_lines):
    """An ngspice on PATH that prints a figure, then err_lines on stderr, and exits 0."""
    exe = folder / "ngspice"
    lines = "\n".join(f"echo '{ln}' >&2" for ln in err_lines)
    exe.write_text(f"#!/bin/sh\necho 'vb = 1.0'\n{lines}\nexit 0\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 8.69049e-08, timestep = 5e-22: "
                                  "trouble with node \"xs.ts\"", "simulation aborted", "tran simulation(s) aborted"])
def test_stop_lines_raise_numerical_stop(tmp_path, monkeypatch, line):
    fake_ngspice(tmp_path, [line])
    monkeypatch.setenv("PATH", f"{tmp_path}:{Path('/usr/bin')}:{Path('/bin')}")
    with pytest.raises(NumericalStop, match="ended an analysis early"):
        run_deck(DECK, tmp_path / "run", name="rc")


def test_errors_after_a_stop_name_the_stop(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 4.53386e-08, timestep = 5e-22",
                            "Error: measure  t_finished  when(WHEN) : out of interval"])
    monkeypatch.setenv("PATH", f"{tmp_path}:{Path('/usr/bin')}:{Path('/bin')}")
    with pytest.raises(NumericalStop, match="Timestep too small.*out of interval"):
        run_deck(DECK, tmp_path / "run", name="rc")


def test_error_alone_is_no_numerical_stop(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, ["Error: no such vector xyz"])
    monkeypatch.setenv("PATH", f"{tmp_path}:{Path('/usr/bin')}:{Path('/bin')}")
    with pytest.raises(SimError) as e:
        run_deck(DECK, tmp_path / "run", name="rc")
    assert not isinstance(e.value, NumericalStop)


def sample_header(folder, seed):
    """A ss_hot mismatch sample's header, as slicer_cal --dev writes it."""
    header = folder / "header.spice"
    text = dev_header("ss_hot", seed=seed)
    for lib in ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs",
                "cornerCAP.lib cap_wcs", "cornerHBT.lib hbt_wcs"):
        text = text.replace(lib, lib + "_mismatch")
    header.write_text(text)
    return header


def test_sample_138_stops_at_1_uV_and_runs_at_10_uV(tmp_path):
    """The recorded measure run (vntol 1 uV, the default) stops at 86.9 ns;
    with slicer_cal's options it reads every decision at its time (1164.0 ns
    summed)."""
    header = sample_header(tmp_path, 138)
    deck = CASE.read_text().replace("{header}", str(header))
    assert ".options reltol=5e-4 trtol=1\n" in deck
    with pytest.raises(NumericalStop, match="Timestep too small"):
        run_deck(deck, tmp_path / "recorded", name="measure")
    deck = deck.replace(".options reltol=5e-4 trtol=1\n", slicer_cal.OPTIONS + "\n")
    figures = run_deck(deck, tmp_path / "options", name="measure")
    assert figures["read_times_ns"] == pytest.approx(1164.0, abs=1e-3)


RECORDED = ".options reltol=5e-4 trtol=1"    # slicer_cal's options when sample 292 was recorded


def recorded_circuit(includes, vdd, cm, vcmo, clk=None, options=None, ref=0.0):
    """slicer_cal's circuit when samples 292 and 53 were recorded: the
    slicer between ideal sources about cm, clocked by the bench's source."""
    return ["* lilpamrx slicer_cal", *[f".include {f}" for f in includes], options or slicer_cal.OPTIONS,
            f".nodeset v(outp)={vdd} v(outn)=0", f"vdd vdd 0 {vdd}",
            f"vclk clk 0 {clk or slicer_cal.clock(vdd)}", "vd vd 0 0", f"vr vr 0 {ref}",
            f"ep inp 0 vol='{cm} + v(vd)/2'", f"en inn 0 vol='{cm} - v(vd)/2'",
            f"erp refp 0 vol='{cm} + v(vr)/2'", f"ern refn 0 vol='{cm} - v(vr)/2'",
            "xs inp inn refp refn clk outp outn t5 t4 t3 t2 t1 t0 vdd 0 slicer", "cl outp 0 4f"]


@pytest.fixture
def recorded(monkeypatch):
    """The recorded decks: their circuit, and no cycles dropped after a
    reference change (the references were ideal sources)."""
    monkeypatch.setattr(slicer_cal, "circuit", recorded_circuit)
    monkeypatch.setattr(slicer_cal, "REF_SETTLE_CYCLES", 0)


def measure_292(folder):
    """The first measure run of ss_hot sample 292 on the 4 x tails (trim 0,
    CM 0.84609 V at 105 C): the offsets in mV."""
    header = sample_header(folder, 292)
    f1 = dict(sig_m1=-1082.39, sig_m2=-6177.35, sig_m5=-1367.08, sig_m7=-89.7897)
    cases = ([("trim", r, *slicer_cal.TRIMMED[r][0]) for r in slicer_cal.REFS]
             + [("zero", 0.0, *slicer_cal.untrimmed_brackets(0)[0])])
    return slicer_cal.measure(folder, "measure", [header, SLICER_292], 1.14, 0.84609, 0.84609, 105.0, [0] * 6,
                              f1, cases)


@pytest.mark.parametrize("options, within", [(RECORDED, 0.01), (slicer_cal.OPTIONS, 0.01)])
def test_sample_292_reads_every_decision(tmp_path, monkeypatch, recorded, options, within):
    monkeypatch.setattr(slicer_cal, "OPTIONS", options)
    assert measure_292(tmp_path) == pytest.approx([0.195, -4.102, 4.492, 0.195], abs=within)
    assert (tmp_path / "measure.err").read_text().count("condition met") == 26


def test_sample_292_missed_a_read_with_equal_stops(tmp_path, monkeypatch, recorded, capsys):
    """`stop when time =` at the reads, as when recorded: the read at 68.9 ns is missed."""
    monkeypatch.setattr(slicer_cal, "OPTIONS", RECORDED)
    make = slicer_cal.deck_measure

    def equal_stops(*args, **kwargs):
        deck = make(*args, **kwargs)
        lines = []
        for ln in deck.splitlines():
            if ln.startswith("stop when time ge "):
                ln = f"stop when time = {float(ln.split()[-1]) + slicer_cal.STOP_EARLY:.6g}"
            if not ln.strip().startswith("delete "):
                lines.append(ln)
        return "\n".join(lines) + "\n"
    monkeypatch.setattr(slicer_cal, "deck_measure", equal_stops)
    with pytest.raises(SystemExit):
        measure_292(tmp_path)
    assert "a stop was missed" in capsys.readouterr().err


def test_sample_53_stops_and_runs_through_on_its_retry(tmp_path, recorded, capsys):
    """ss_hot sample 53 of the 4 x tails (trim +2, CM 0.848583 V at 105 C)
    stops at slicer_cal's options and reads every decision on the first
    retry, which the bench names in a note."""
    header = sample_header(tmp_path, 53)
    f1 = dict(sig_m1=2012.52, sig_m2=6761.29, sig_m5=4304.77, sig_m7=-7441.78)
    cases = ([("trim", r, *slicer_cal.TRIMMED[r][0]) for r in slicer_cal.REFS]
             + [("zero", 0.0, *slicer_cal.untrimmed_brackets(2)[0])])
    got = slicer_cal.measure(tmp_path, "measure", [header, SLICER_292], 1.14, 0.848583, 0.848583, 105.0,
                             [0, 1, 0, 0, 0, 0], f1, cases)
    assert got == pytest.approx([1.367, 4.102, 0.977, 5.273], abs=0.01)
    assert "Timestep too small" in (tmp_path / "measure.err").read_text()
    assert not (tmp_path / "measure_retry2.log").exists()
    out = capsys.readouterr().out
    assert "note: ngspice ended run measure early on its numerics: run again as measure_retry1" in out
    assert "Timestep" not in out and "abort" not in out
