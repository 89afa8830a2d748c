"""Crossed corners: the short benches at the crossings that the locked corners leave out (DR-14).

    python3 bench/crossed.py [--jobs 2] [--cases ss_cold,...] [--out build/crossed]
"""
import argparse
import csv
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.ngspice import MODELS, NUMBER, SimError, dev_header, run_deck  # noqa: E402

CONFIG = ROOT / "signoff" / "lilpamrx.toml"
CASES = {
    "ss_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=105, res="bcs", cap="bcs", hbt="bcs"),
    "ss_passive_bcs": dict(process="ss", vdd=1.14, temp=105, res="bcs", cap="bcs", hbt="bcs"),
    "ff_passive_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}
COMMANDS = ("afe_temp", "slicer_trim", "dac_match")
DECKS = ("clkbuf_load", "term_rl")
# budgets that no row judges, (min, max): the architecture's section 2 (blocks, tail VDS),
# DR-12 (pad-referred noise) and DR-31 (threshold-to-level ratio spread)
BUDGETS = {
    "term_rl.term_rdiff_ohm": (88, 113),
    "term_rl.term_rl_min_db": (10, None),
    "term_rl.afe_rl_min_db": (10, None),
    "clkbuf_load.delay_ps": (None, 150),
    "clkbuf_load.edge_ps": (None, 40),
    "clkbuf_load.skew_rise_ps": (-10, 10),
    "afe_temp.tail_vds_min_v": (0.2, None),
    "afe_temp.threshold_ratio_spread_pct": (None, 5),
    "afe_temp.noise_pad_uv": (None, 1000),
}


def header(case):
    """The crossing's model lines, written as the sign-off header is (with the kit's bond pad)."""
    lines = dev_header(spec=CASES[case], seed=1, title=f"* crossed corner {case}").splitlines()
    lines.insert(7, f".include {MODELS}/sg13g2_bondpad.lib")
    return "\n".join(lines) + "\n"


def rows_and_benches():
    """The configuration's non-stretch rows {BENCH.FIGURE: [(row, min, max)]} and its benches."""
    cfg = tomllib.loads(CONFIG.read_text())
    inc = ROOT / cfg["include"]
    limits = tomllib.loads(inc.read_text())
    rows = {}
    for spec in limits.get("spec", []) + cfg.get("spec", []):
        if spec.get("stretch"):
            continue
        rows.setdefault(spec["figure"], []).append((spec["name"], spec.get("min"), spec.get("max")))
    benches = {b["name"]: b for b in cfg.get("bench", [])}
    return rows, benches


def judge(value, lo, hi):
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def run_command(case, bench, out):
    """One command bench at one crossing: {figure: value} or an error string.
    The SIGNOFF_* variables, header and cell netlist stand in for the sign-off
    tool's, which has no crossed corners."""
    c = CASES[case]
    folder = (out / case / bench["name"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
    (folder / "header.spice").write_text(header(case))
    (folder / "cells.spice").write_text("\n".join((ROOT / "cells" / f"{n}.sp").read_text() for n in cells))
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_") and k != "SPICE_USERINIT_DIR"}
    env.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=case, SIGNOFF_PROCESS=c["process"],
               SIGNOFF_VDD=str(c["vdd"]), SIGNOFF_TEMP=str(c["temp"]), SIGNOFF_SEED="1")
    with open(folder / "command.log", "w") as fh:
        r = subprocess.run(bench["command"], shell=True, cwd=ROOT, env=env, stdout=fh,
                           stderr=subprocess.STDOUT)
    text = (folder / "command.log").read_text(errors="replace")
    if r.returncode != 0:
        last = [ln for ln in text.splitlines() if ln.strip()][-1:] or ["no output"]
        return f"exit {r.returncode}: {last[0][:160]}"
    figs = {}
    for ln in text.splitlines():
        m = re.match(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs or "printed no figure"


def run_plain_deck(case, deck, out):
    path = ROOT / "bench" / "decks" / f"{deck}.sp"
    if not path.is_file():
        return f"{path.relative_to(ROOT)} missing"
    title, body = path.read_text().split("\n", 1)
    try:
        return run_deck(title + "\n" + header(case) + body, out / case / deck, name=deck)
    except SimError as e:
        return str(e)[:200]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cases", default=",".join(CASES))
    ap.add_argument("--out", default=str(ROOT / "build" / "crossed"))
    a = ap.parse_args()
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cases = [c for c in a.cases.split(",") if c]
    for c in cases:
        if c not in CASES:
            sys.exit(f"crossed.py: unknown case {c} (cases: {', '.join(CASES)})")
    rows, benches = rows_and_benches()
    jobs = []
    for c in cases:
        for b in COMMANDS:
            jobs.append((c, b, "command"))
        for d in DECKS:
            jobs.append((c, d, "deck"))

    def work(job):
        c, name, kind = job
        t0 = time.time()
        if kind == "command":
            if name not in benches:
                res = f"no [[bench]] {name} in {CONFIG.relative_to(ROOT)}"
            else:
                res = run_command(c, benches[name], out)
        else:
            res = run_plain_deck(c, name, out)
        print(f"crossed: {c} {name} done in {time.time() - t0:.0f} s"
              + ("" if isinstance(res, dict) else f" (failed: {res})"), flush=True)
        return job, res

    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        results = list(pool.map(work, jobs))

    # judged entries: the configuration's rows (stretch rows left out), then the
    # block budgets; a bench that did not run is a failed entry, never a blank
    table = []
    for (c, name, kind), res in results:
        if not isinstance(res, dict):
            table.append((c, name, "(run)", None, None, None, f"FAIL: {res}"))
            continue
        checks = [(f"{name}.{fig}", row, lo, hi) for fig in res
                  for row, lo, hi in rows.get(f"{name}.{fig}", [])]
        checks += [(key, "budget", lo, hi) for key, (lo, hi) in BUDGETS.items() if key.startswith(name + ".")]
        for key, row, lo, hi in checks:
            fig = key.split(".", 1)[1]
            if fig not in res:
                table.append((c, key, row, None, lo, hi, "FAIL: not printed"))
                continue
            v = res[fig]
            table.append((c, key, row, v, lo, hi, "pass" if judge(v, lo, hi) else "FAIL"))
        if "cpu_s" in res:
            table.append((c, f"{name}.cpu_s", "cost", res["cpu_s"], None, None, ""))

    def lim(lo, hi):
        return " .. ".join(["" if lo is None else f"{lo:g}", "" if hi is None else f"{hi:g}"])

    lines = ["| case | figure | row or budget | value | limit | result |", "|---|---|---|---|---|---|"]
    for c, key, row, v, lo, hi, verdict in table:
        lines.append(f"| {c} | {key} | {row} | {'' if v is None else f'{v:.4g}'} | {lim(lo, hi)} | {verdict} |")
    fails = [t for t in table if t[6].startswith("FAIL")]
    cond = "; ".join(f"{c}: {CASES[c]['process']} {CASES[c]['vdd']} V {CASES[c]['temp']} C, "
                     f"res/cap {CASES[c]['res']}" for c in cases)
    text = (f"# Crossed corners\n\nGenerated by bench/crossed.py ({time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}) "
            f"on the cells as they were then. Cases: {cond}. afe_temp covers -40..105 C at each case's "
            f"process and supply; the decks run at the case's temperature, slicer_trim at 25 C and the case's.\n\n"
            + "\n".join(lines) + f"\n\n{len(fails)} of {len(table)} entries failed.\n")
    (out / "table.md").write_text(text)
    with open(out / "values.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["case", "figure", "row", "value", "min", "max", "result"])
        for c, key, row, v, lo, hi, verdict in table:
            w.writerow([c, key, row, "" if v is None else f"{v:.6g}", "" if lo is None else lo,
                        "" if hi is None else hi, verdict])
    print(text)
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
