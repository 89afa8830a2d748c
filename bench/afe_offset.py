"""The AFE's output offset at the slicer bus with the pad idle: one mismatch sample at one corner."""
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.decks_lane import DAC, BenchError, Lane  # noqa: E402
from bench.ngspice import temps_in  # noqa: E402

T_TRAIN = 25.0      # the logic calibrates and trains at 25 C (the architecture, training)
SMALL = 0.002       # +-2 mV at the far end, open circuit: the AFE's DC gain
# gain2's input pair and CTLE's: their threshold shifts in uV, zero when the
# header carries no mismatch
PAIRS = {"g2": ("xl.xafe.xg2.xm1", "xl.xafe.xg2.xm2"), "ctle": ("xl.xafe.xctle.xm5", "xl.xafe.xctle.xm6")}


def control(temp):
    """Idle pad, then +-SMALL for the gain, one operating point each; the idle
    pad again at 25 C, where the calibration runs."""
    ctl = ["set noaskquit", "op",
           "let afe_offset_signed_mv = 1e3*(v(xl.ainp) - v(xl.ainn))",
           "let afe_cm_v = (v(xl.ainp) + v(xl.ainn))/2",
           "let pad_diff_uv = 1e6*(v(padp) - v(padn))",
           "print afe_offset_signed_mv afe_cm_v pad_diff_uv"]
    for name, (m1, m2) in PAIRS.items():
        ctl += [f"let delvto_{name}_uv = 1e6*(@n.{m1}.nsg13_lv_nmos[delvto] - @n.{m2}.nsg13_lv_nmos[delvto])",
                f"print delvto_{name}_uv"]
    for tag, vd in (("pos", SMALL), ("neg", -SMALL)):
        ctl += [f"alter vd dc = {vd}", "op",
                f"let out_{tag}_mv = 1e3*(v(xl.ainp) - v(xl.ainn))",
                f"let pad_{tag}_mv = 1e3*(v(padp) - v(padn))",
                f"print out_{tag}_mv pad_{tag}_mv"]
    if temp != T_TRAIN:
        ctl += [f"option temp={T_TRAIN:g}", "alter vd dc = 0", "op",
                "let afe_offset_train_signed_mv = 1e3*(v(xl.ainp) - v(xl.ainn))",
                "print afe_offset_train_signed_mv"]
    return "\n".join(ctl)


def need(figs, key):
    if key not in figs:
        raise BenchError(f"ngspice printed no {key}")
    return figs[key]


def check_temps(log, temp):
    """Three operating points at the corner's temperature, then one at 25 C."""
    want = [temp] * 3 + ([T_TRAIN] if temp != T_TRAIN else [])
    got = temps_in(log)
    if got != want:
        raise BenchError(f"the operating points ran at {got} C, not {want} C")


def results(figs, temp):
    """The figures from what the deck printed, at the corner's temperature
    and at 25 C, where the calibration puts the offset into the trims."""
    signed = need(figs, "afe_offset_signed_mv")
    train = signed if temp == T_TRAIN else need(figs, "afe_offset_train_signed_mv")
    gain = ((need(figs, "out_pos_mv") - need(figs, "out_neg_mv"))
            / (need(figs, "pad_pos_mv") - need(figs, "pad_neg_mv")))
    if not gain > 0:
        raise BenchError(f"the AFE's DC gain reads {gain:.3g}: no signal path")
    return {"afe_offset_mv": abs(signed), "afe_offset_signed_mv": signed,
            "afe_offset_train_signed_mv": train, "afe_offset_drift_mv": signed - train,
            "afe_offset_pad_mv": signed / gain, "afe_gain_dc": gain,
            "afe_cm_v": need(figs, "afe_cm_v"), "pad_diff_uv": need(figs, "pad_diff_uv"),
            **{f"delvto_{n}_uv": need(figs, f"delvto_{n}_uv") for n in PAIRS}}


def main():
    try:
        lane = Lane(Path(os.environ.get("SIGNOFF_DIR", "build/afe_offset")))
        body = "\n".join([lane.lane_instance({name: 0 for name in DAC}, subckt="lane_afe"),
                          lane.dc_source(), lane.clocks(0, run=False)])
        figs = lane.run("afe_offset", "AFE output offset, idle pad", body, control(lane.temp), lane="afe")
        check_temps((lane.work / "afe_offset" / "afe_offset.log").read_text(errors="replace"), lane.temp)
        res = results(figs, lane.temp)
    except BenchError as e:
        print(f"afe_offset.py: error: {e}", file=sys.stderr)
        sys.exit(1)
    cpu = [resource.getrusage(w) for w in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    res["cpu_s"] = sum(r.ru_utime + r.ru_stime for r in cpu)
    print("note: far end at its common mode, zero differential (pad_diff_uv: the termination's mismatch "
          "under the CM current); afe_offset_pad_mv is the offset over "
          f"the AFE's DC gain from +-{SMALL * 1e3:g} mV at the far end")
    for k, v in res.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
