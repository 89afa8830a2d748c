"""Gain match, INL and zero of the four threshold DACs on their shared bias: one sample at one corner."""
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.ngspice import SimError, run_deck, signoff_inputs  # noqa: E402

# name: (cell, bits, nominal LSB in V)
DACS = {
    "hi": ("dac_outer", 5, 0.008),
    "lo": ("dac_outer", 5, 0.008),
    "mid": ("dac_mid", 5, 0.004),
    "roam": ("dac_roam", 6, 0.010),
}
VCMO_DROP = 0.265       # vdd - AFE output CM at tt, 25 C (tbias and lane/afe.sp)
# One `op` a code, from node sets: a DC sweep across the codes takes ten times the
# iterations (the CM loops start each step far from the new point).
# The DACs are binary weighted: code 0 and each bit alone give every code by
# superposition; full scale and two codes between check it. The 5-bit DACs
# read the low five bits of the same lines (code 32 is their code 0 again).
NBITS = 6
CHECKS = (63, 21, 42)
CODES = (0,) + tuple(1 << b for b in range(NBITS)) + CHECKS


def deck(header, netlist, vdd):
    lines = ["dac_match: the four DACs on one bias, code 0, each bit, three checks",
             f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}",
             # iref as tbias makes it: V_R = 0.398 vdd across R_R, four times; vcmo as the AFE's
             "Evr vr 0 vdd 0 0.3979", "XRR vr rr 0 rppd w=1u l=183.8u b=0", "Vrr rr 0 0",
             "Firef 0 iref Vrr 4",
             f"Bcmo vcmo 0 V = v(vdd) - {VCMO_DROP}",
             "Vzero zero 0 0",
             "Xbias iref 0 dacbias"]
    lines += [f"Vc{b} c{b} 0 0" for b in range(6)]
    # near the solution: each op then takes ~26 iterations instead of ~290 (gmin stepping)
    cm = vdd - VCMO_DROP
    lines.append(".nodeset v(iref)=0.5")
    for name, (cell, bits, _) in DACS.items():
        pins = " ".join(f"c{b}" for b in range(bits - 1, -1, -1))
        lines += [f"Vs{name} vdd v{name} 0",
                  f"X{name} {pins} zero v{name} 0 iref vcmo {name}p {name}n {cell}",
                  f".nodeset v({name}p)={cm:.3f} v({name}n)={cm:.3f} v(x{name}.sense)={cm:.3f} "
                  f"v(x{name}.top)={vdd - 0.05:.3f} v(x{name}.s1)={cm - 0.5:.3f} v(x{name}.a)={vdd - 0.5:.3f} "
                  f"v(x{name}.b)={vdd - 0.5:.3f} v(x{name}.c)=0.6 v(x{name}.o)=0.6"]
    ctl = ["set noaskquit"]

    def point(tag):
        out = ["op"]
        for name in DACS:
            out += [f"let d_{name}_{tag} = v({name}p) - v({name}n)",
                    f"let m_{name}_{tag} = (v({name}p) + v({name}n))/2 - v(vcmo)",
                    f"print d_{name}_{tag} m_{name}_{tag}"]
        return out

    for code in CODES:
        ctl += [f"alter vc{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(6)]
        ctl += point(code)
        if code == 0:
            ctl += [f"let idd_{n} = i(vs{n})*1e6" for n in DACS]
            ctl += ["print " + " ".join(f"idd_{n}" for n in DACS)]
    ctl.append(f"alter vzero dc = {vdd}")
    for tag, code in (("z0", 0), ("z1", (1 << NBITS) - 1)):
        ctl += [f"alter vc{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(6)]
        ctl += point(tag)
    return "\n".join(lines + [".control"] + ctl + [".endc", ".end"]) + "\n"


def need(figs, key):
    if key not in figs:
        raise SimError(f"ngspice printed no {key}")
    return figs[key]


def results(figs):
    """The figures from what the deck printed."""
    res = {}
    for name, (_, bits, _) in DACS.items():
        n = 1 << bits
        # every code from code 0 and the bits' weights
        measured = {c: need(figs, f"d_{name}_{c}") for c in CODES}
        d0 = measured[0]
        weight = np.array([measured[1 << b] - d0 for b in range(bits)])
        codes = np.arange(n)
        on = (codes[:, None] >> np.arange(bits)) & 1
        d = d0 + on @ weight
        cm = np.array([need(figs, f"m_{name}_{c}") for c in CODES])
        lsb, icpt = np.polyfit(codes, d, 1)
        resid = d - (lsb * codes + icpt)
        res[f"lsb_{name}_mv"] = lsb * 1e3
        res[f"inl_{name}_superposed_lsb"] = np.max(np.abs(resid)) / lsb
        res[f"dnl_{name}_superposed_lsb"] = np.max(np.abs(np.diff(d) / lsb - 1))
        # the check codes (full scale among them) against superposition
        res[f"superposition_err_{name}_lsb"] = max(abs(measured[c] - d[c % n]) for c in CHECKS) / lsb
        res[f"zero_{name}_mv"] = max(abs(need(figs, f"d_{name}_{t}")) for t in ("z0", "z1")) * 1e3
        res[f"cm_err_{name}_mv"] = np.max(np.abs(cm)) * 1e3
        res[f"idd_{name}_ua"] = need(figs, f"idd_{name}")
    lsb_roam = res["lsb_roam_mv"] / (DACS["roam"][2] * 1e3)
    ratios = []
    for name in ("hi", "lo", "mid"):
        r = (res[f"lsb_{name}_mv"] / (DACS[name][2] * 1e3) / lsb_roam - 1) * 100
        res[f"ratio_{name}_pct"] = r
        ratios.append(r)
    res["ratio_err_max_pct"] = max(abs(r) for r in ratios)
    return res


def main():
    try:
        header, netlist = signoff_inputs()
        work = Path(os.environ.get("SIGNOFF_DIR", "build/dac_match"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        res = results(run_deck(deck(header, netlist, vdd), work, name="dac_match"))
    except (SimError, KeyError, ValueError) as e:
        print(f"dac_match.py: error: {e}", file=sys.stderr)
        sys.exit(1)
    cpu = [resource.getrusage(w) for w in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    res["cpu_s"] = sum(r.ru_utime + r.ru_stime for r in cpu)
    print(f"note: operating points at codes {', '.join(map(str, CODES))}; lsb, inl and dnl over every "
          "code from code 0 and the bits' weights (superposition); cm_err over the codes measured")
    for k, v in res.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
