"""The logic's OpenROAD flow: rx_top through the kit's stock flow (ORFS,
ihp-sg13g2, flow/config.mk and flow/constraint.sdc) into build/flow, then
timing of the final layout, the kit's KLayout DRC and LVS.

Prints setup_slack_ns (slow library, RC 11 % above the flow's extraction),
hold_slack_ns (fast library, RC 11 % below), drc_violations (markers of the
kit's deck on 6_final.gds), lvs_errors (unmatched nets, devices, pins and
instances of the kit's deep LVS against the flow's netlist) and cpu_s (the
whole run, children included). Exits non-zero when a step fails or a figure
can't be read. --plot also draws doc/plots/flow_logic.png; --checks-only
times and checks the flow already in build/flow.

    python3 bench/flow.py [--plot] [--checks-only]
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
PLATFORM = FLOW / "platforms" / "ihp-sg13g2"
THREADS = "2"
TOP = "rx_top"
RESULTS = WORK / "results" / "ihp-sg13g2" / "lilpamrx" / "base"

# Timing of the final layout: the flow's extraction, scaled for each corner
STA = """
define_corners slow fast
read_liberty -corner slow {platform}/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast {platform}/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db {results}/6_final.odb
write_cdl -masters {platform}/cdl/sg13g2_stdcell.cdl {work}/6_final.cdl
# Rename the ph[p] tree's buffers in this session: the SPEF reader misses
# instance names with brackets, which would leave their nets unannotated
foreach inst [[ord::get_db_block] getInsts] {{
  set name [$inst getName]
  if {{[regexp {{^clk.*[][]}} $name]}} {{ $inst rename [string map {{[ _ ] _}} $name] }}
}}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {platform}/rcx_patterns.rules
adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
write_spef {work}/rc_max.spef
adjust_rc -res_factor 0.8018 -cc_factor 0.8018 -gndc_factor 0.8018
write_spef {work}/rc_min.spef
read_spef -corner slow {work}/rc_max.spef
read_spef -corner fast {work}/rc_min.spef
set ::clock_tree_built 1
source {root}/flow/constraint.sdc
set_propagated_clock [all_clocks]
report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 3
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack_ns [sta::worst_slack -max -corner slow]"
puts "hold_slack_ns [sta::worst_slack -min -corner fast]"
report_design_area
set cells 0
foreach inst [[ord::get_db_block] getInsts] {{ if {{![[$inst getMaster] isFiller]}} {{ incr cells }} }}
puts "cells $cells"
"""


def run(cmd, log, **kw):
    """One step; its output to log; a failure stops the bench."""
    print("run:", " ".join(str(c) for c in cmd), flush=True)
    with open(log, "w") as f:
        rc = subprocess.run([str(c) for c in cmd], stdout=f, stderr=subprocess.STDOUT, **kw).returncode
    return rc


def fail(why):
    print(f"flow: {why}", flush=True)
    sys.exit(1)


def figure(pattern, text, what):
    m = re.search(pattern, text, re.M)
    if not m:
        fail(f"no {what} in the output")
    return m.group(1)


def drc_markers(run_dir):
    """Markers of every result database of the deck's run."""
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        fail(f"DRC wrote no result database in {run_dir}")
    count = 0
    for db in dbs:
        items = ET.parse(db).getroot().find("items")
        if items is None:
            fail(f"{db} has no items section")
        count += len(items.findall("item"))
    return count, dbs


def lvs_errors(lvsdb):
    """Unmatched objects of the LVS cross-reference."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        fail(f"{lvsdb} holds no comparison")
    bad = (kdb.NetlistCrossReference.NoMatch, kdb.NetlistCrossReference.Mismatch)
    errors = 0
    for circuit in xref.each_circuit_pair():
        if circuit.status() in bad:
            errors += 1
        for each in (xref.each_net_pair, xref.each_device_pair, xref.each_pin_pair, xref.each_subcircuit_pair):
            errors += sum(1 for pair in each(circuit) if pair.status() in bad)
    return errors


def plot(gds, png, title):
    """The routed logic, every layer, for the docs."""
    import klayout.lay as lay
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(PLATFORM / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    raw = WORK / "layout.png"
    view.save_image(str(raw), 600, 600)
    fig, ax = plt.subplots(figsize=(6.5, 6.8), dpi=90)
    ax.imshow(plt.imread(raw))
    ax.axis("off")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    # A palette of 64 colours keeps the committed plot small
    from PIL import Image
    Image.open(png).convert("RGB").quantize(64).save(png, optimize=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--plot", action="store_true")
    ap.add_argument("--checks-only", action="store_true")
    args = ap.parse_args()

    # Flow: a whole run from synthesis
    make = ["make", "-C", FLOW, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}",
            f"NUM_CORES={THREADS}"]
    if not args.checks_only:
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        if run(make, WORK / "orfs.log") != 0:
            fail("ORFS failed (build/flow/orfs.log)")
    gds = RESULTS / "6_final.gds"

    # Timing at the library corners
    (WORK / "sta.tcl").write_text(STA.format(platform=PLATFORM, results=RESULTS, work=WORK, root=ROOT))
    if run(["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit", WORK / "sta.tcl"],
           WORK / "sta.log") != 0:
        fail("timing failed (build/flow/sta.log)")
    sta = (WORK / "sta.log").read_text()
    setup = float(figure(r"^setup_slack_ns (\S+)$", sta, "setup slack"))
    hold = float(figure(r"^hold_slack_ns (\S+)$", sta, "hold slack"))
    area = figure(r"^Design area (\S+) um\^2", sta, "design area")
    cells = figure(r"^cells (\d+)$", sta, "cell count")

    # The flow's netlist as the kit's LVS reads it: the design, then the cells
    # (what the flow's own `make lvs` would compare; make is not called again,
    # so that a touched source can't restart the flow)
    netlist = WORK / "6_final_concat.cdl"
    netlist.write_text((WORK / "6_final.cdl").read_text() + (PLATFORM / "cdl" / "sg13g2_stdcell.cdl").read_text())

    # Kit DRC on the final GDS
    drc_dir = WORK / "drc"
    shutil.rmtree(drc_dir, ignore_errors=True)
    run([sys.executable, KIT / "drc" / "run_drc.py", f"--path={gds}", f"--topcell={TOP}", f"--run_dir={drc_dir}",
         "--run_mode=deep", f"--mp={THREADS}", f"--density_thr={THREADS}"], WORK / "drc.log")
    drc, dbs = drc_markers(drc_dir)
    if "Total DRC Run time" not in (WORK / "drc.log").read_text():
        fail("the DRC run did not finish (build/flow/drc.log)")

    # Kit LVS against the flow's netlist
    lvs_dir = WORK / "lvs"
    shutil.rmtree(lvs_dir, ignore_errors=True)
    rc = run([sys.executable, KIT / "lvs" / "run_lvs.py", f"--layout={gds}", f"--netlist={netlist}",
              f"--topcell={TOP}", f"--run_dir={lvs_dir}", "--run_mode=deep"], WORK / "lvs.log")
    lvsdb = lvs_dir / f"{gds.stem}.lvsdb"
    if not lvsdb.exists():
        fail(f"LVS wrote no database (exit {rc}, build/flow/lvs.log)")
    lvs = lvs_errors(lvsdb)
    said_match = "Congratulations! Netlists match." in (WORK / "lvs.log").read_text()
    if said_match != (lvs == 0):
        fail(f"LVS counted {lvs} errors but its log says the netlists {'' if said_match else 'do not '}match")

    if args.plot:
        plot(gds, ROOT / "doc" / "plots" / "flow_logic.png",
             f"rx_top routed on the kit's stock flow, {cells} instances (generated by bench/flow.py --plot)")

    print(f"rx_top: {cells} instances, design area {area} um2 (standard cells)")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"lvs_errors = {lvs}")
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(r.ru_utime + r.ru_stime for r in ru):.1f}")


if __name__ == "__main__":
    main()
