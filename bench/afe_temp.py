"""afe_temp bench: the AFE, its bias and the four DACs over -40..105 C at the corner's process and supply."""
import csv
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.ngspice import SimError, run_deck, signoff_inputs  # noqa: E402

TEMPS = (-40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 105)   # explicit: both ends simulated (DR-11)
T_TRAIN = 25                     # the logic trains here; drifts are taken from it
PAD_CM = 0.95                    # pad common mode at rest and for the levels
PEAK = 0.45                      # outer peak at the pads, differential: L3 + ISI (architecture, section 2)
SMALL = 0.002                    # +-2 mV at the pads: small-signal DC gain
# sweep index k -> (pad differential, pad common mode)
POINTS = [(-PEAK, PAD_CM), (-0.30, PAD_CM), (-0.10, PAD_CM), (-SMALL, PAD_CM), (0.0, PAD_CM),
          (SMALL, PAD_CM), (0.10, PAD_CM), (0.30, PAD_CM), (PEAK, PAD_CM),
          (PEAK, 0.92), (-PEAK, 0.92), (-PEAK, 0.98), (PEAK, 0.98)]
K_LEVELS = (1, 2, 6, 7)          # -0.30, -0.10, 0.10, 0.30
K_REST, K_SMALL, K_PEAK = 4, (3, 5), (0, 8)
K_OP_PEAK = (0, 8, 9, 10, 11, 12)   # pair and tail operating points: the peak at CM 0.95, 0.92, 0.98
F_MID = 312.5e6                  # midband
CODES = {"hi": 24, "lo": 24, "mid": 27, "roam": 55}   # fixed mid-to-high codes: 192, 192, 46, 235 mV
NOISE_TEMPS = (-40, 25, 105)
SLICER_NOISE_TEMPS = (-40, 105)
SLICER_NOISE_DECK = ROOT / "bench" / "decks" / "slicer_noise.sp"
SLICER_CIN = 20.8e-15            # a slicer's input capacitance a side while evaluating (20.0 fF in reset, the kickback return on): the larger
LEVEL_FILES = {f: ROOT / "lane" / f"{f}.sp" for f in ("afe", "slicers", "lane")}
NOISE_BAND = (3.125e6, 10e9)     # dec grid through 312.5 MHz
RELTOL = 1e-5
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")


class BenchError(RuntimeError):
    pass


def tname(t):
    return f"m{-t}" if t < 0 else f"{t}"


def temp_groups(temps):
    """Equal-step runs of a sorted temperature list, for `dc ... temp a b step`
    (each dc analysis pays one operating point from scratch)."""
    ts, groups = list(temps), []
    while ts:
        j = 1
        if len(ts) > 2:
            step = ts[1] - ts[0]
            while j + 1 < len(ts) and ts[j + 1] - ts[j] == step:
                j += 1
            j += 1
        groups.append(ts[:j])
        ts = ts[j:]
    return groups


# --------------------------------------------------------------------------- netlist
def logical_lines(text):
    """SPICE lines with continuations joined: (body, inline comment, comment block).
    A block of '*' lines belongs to every element that follows it up to the next
    comment or blank line."""
    block, out, cur, last_comment = [], [], None, False
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and cur is not None:
            body, _, com = s[1:].partition(";")
            cur[0] += " " + body.strip()
            cur[1] = (cur[1] + " " + com.strip()).strip()
            continue
        if cur is not None:
            out.append(tuple(cur))
            cur = None
        if not s:
            block, last_comment = [], False
            continue
        if s.startswith("*"):
            if not last_comment:
                block = []
            block.append(s.lstrip("*").strip())
            last_comment = True
            continue
        last_comment = False
        body, _, com = s.partition(";")
        cur = [body.strip(), com.strip(), " ".join(block)]
    if cur is not None:
        out.append(tuple(cur))
    return out


NODES = {"m": 4, "c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "h": 2, "b": 2, "f": 2, "d": 2}


def parse_subckts(text):
    """{name: {"ports": [...], "elements": [(name, nodes, model, inline comment, block)]}}."""
    subs, cur = {}, None
    for body, com, block in logical_lines(text):
        tok = re.sub(r"\{[^}]*\}|'[^']*'", "x", body).split()   # expressions may hold spaces
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt":
            cur = {"ports": [t.lower() for t in tok[2:] if "=" not in t], "elements": []}
            subs[tok[1].lower()] = cur
            continue
        if key == ".ends":
            cur = None
            continue
        if cur is None or key.startswith("."):
            continue
        nodes = [t.lower() for t in tok[1:] if "=" not in t]
        kind = key[0]
        if kind == "x":
            model, nodes = (nodes[-1], nodes[:-1]) if nodes else ("", [])
        elif kind in NODES:
            n = NODES[kind]
            model = nodes[n] if len(nodes) > n else ""
            nodes = nodes[:n]
        else:
            model = ""
        cur["elements"].append((key, nodes, model.lower(), com, block, body))
    return subs


def mos_devices(subs, name, path="", nets=None):
    """(path, d, g, s, model) of every kit MOS (X or M instance) of a subcircuit and the
    subcircuits under it, with nets named as in `name` (a child's inner nets as path.net)."""
    nets = nets or {}
    out = []
    for elem, nodes, model, *_ in subs[name]["elements"]:
        here = [nets.get(n, f"{path}{n}") for n in nodes]
        if MOS.match(model) and len(nodes) >= 4:
            out.append((f"{path}{elem}", here[0], here[1], here[2], model))
        elif elem.startswith("x") and model in subs:
            inner = dict(zip(subs[model]["ports"], here))
            out += mos_devices(subs, model, f"{path}{elem}.", inner)
    return out


class Design:
    """The lane's elements but the slicer bank, and what the bench probes in them.
    Input pairs and tails are found in the cells' netlist (gate on inp/inn; drain
    on a pair's source), so a drawn and extracted cell is probed as well."""

    def __init__(self, netlist):
        text = Path(netlist).read_text(errors="replace")
        for f in LEVEL_FILES.values():
            if not f.is_file():
                raise BenchError(f"{f} is missing")
            text += "\n" + f.read_text(errors="replace")
        self.subs = parse_subckts(text)
        for want in ("lane", "afe", "slicers", "ctle", "gain"):
            if want not in self.subs:
                raise BenchError(f"no .subckt {want} in the netlist or the level files")
        lane = self.subs["lane"]
        self.lane_ports = set(lane["ports"])
        bank = [e for e in lane["elements"] if e[2] == "slicers"]
        if len(bank) != 1:
            raise BenchError(f"lane/lane.sp: expected one slicer bank, found {len(bank)}")
        self.elements = [e for e in lane["elements"] if e[2] != "slicers"]
        afe = [e for e in self.elements if e[2] == "afe"]
        if len(afe) != 1:
            raise BenchError(f"lane/lane.sp: expected one afe instance, found {len(afe)}")
        self.afe_inst = afe[0][0]
        self.afe_map = dict(zip(self.subs["afe"]["ports"], afe[0][1]))
        self.out = (self.afe_map["outp"], self.afe_map["outn"])
        self.load = self.bank_load(bank[0])
        self.dacs = {}
        for name, nodes, model, *_ in self.elements:
            if model.startswith("dac_") and model in self.subs and "outp" in self.subs[model]["ports"]:
                ports = dict(zip(self.subs[model]["ports"], nodes))
                self.dacs[name[2:] if name.startswith("xd") else name[1:]] = (ports["outp"], ports["outn"])
        if sorted(self.dacs) != sorted(CODES):
            raise BenchError(f"lane/lane.sp: DAC instances {sorted(self.dacs)}, expected {sorted(CODES)}")
        self.stages = []
        for name, nodes, model, *_ in self.subs["afe"]["elements"]:
            if model in ("ctle", "gain", "gain_core"):
                p = dict(zip(self.subs[model]["ports"], nodes))
                self.stages.append(dict(label=name[1:], cell=model, inst=name, ports=p,
                                        inp=p["inp"], inn=p["inn"], outp=p["outp"], outn=p["outn"]))
        if [s["cell"] for s in self.stages][:1] != ["ctle"] or len(self.stages) != 3:
            raise BenchError("lane/afe.sp: expected the ctle and two gain stages")
        for s in self.stages:
            mos = mos_devices(self.subs, s["cell"])
            pair = [m for m in mos if m[2] in ("inp", "inn")]
            if len(pair) < 2:
                raise BenchError(f"{s['cell']}: no input pair found (gates on inp and inn)")
            srcs = {m[3] for m in pair}
            # an extracted pair's dummies have drain, gate and source on sp or sn: not tails
            tails = [m for m in mos if m[1] in srcs and m[1] != m[3] and m not in pair]
            if not tails:
                raise BenchError(f"{s['cell']}: no tail device found (drain on the pair's source)")
            s["pair"] = [(m[0], m[4]) for m in pair]
            s["tails"] = [(m[0], m[4]) for m in tails]
            s["src"] = sorted(srcs)
        # the shelf: a kit capacitor of a gain stage's own level, not straight across the pair's
        # sources (a source capacitor, whose short would take the degeneration away); the dc
        # sweeps short it, so that they see the in-band degeneration
        self.shelves = [(f"{st['label']}_{name}", *(self.stage_net(st, n) for n in nodes[:2]))
                        for st in self.stages[1:]
                        for name, nodes, model, *_ in self.subs[st["cell"]]["elements"]
                        if model.startswith("cap_") and not set(nodes[:2]) <= set(st["src"])]
        term = [e for e in self.subs["afe"]["elements"] if e[2] == "term"]
        self.vcm = dict(zip(self.subs["term"]["ports"], term[0][1]))["vcm"] if term and "term" in self.subs else None
        self.lane_nets = {n for e in self.elements for n in e[1]}

    def bank_load(self, bank):
        """The slicer bank's load on the AFE output: its capacitors on those nets
        and SLICER_CIN for each slicer input on them."""
        sub = self.subs["slicers"]
        up = dict(zip(sub["ports"], bank[1]))
        load = []
        for name, nodes, model, _, _, body in sub["elements"]:
            lane_nodes = [up.get(n) for n in nodes]
            if name.startswith("c") and any(n in self.out for n in lane_nodes):
                if None in lane_nodes:
                    raise BenchError(f"lane/slicers.sp: {name} ties the AFE output to an inner net")
                load.append(f"C_bank_{name} {lane_nodes[0]} {lane_nodes[1]} {body.split()[3]}")
            if model == "slicer" and "slicer" in self.subs:
                sp = dict(zip(self.subs["slicer"]["ports"], nodes))
                for pin in ("inp", "inn"):
                    if up.get(sp.get(pin)) in self.out:
                        load.append(f"C_in_{name}_{pin} {up[sp[pin]]} {up.get('vss', 'vss')} {SLICER_CIN:.4g}")
        if not load:
            raise BenchError("lane/slicers.sp: no load on the AFE output found")
        return load

    def probe_nets(self):
        nets = ["padp", "padn", *self.out]
        for st in self.stages:
            nets += [self.afe_net(st[k]) for k in ("inp", "inn", "outp", "outn")]
            nets += [self.stage_net(st, n) for n in st["src"]]
        if self.vcm:
            nets.append(self.afe_net(self.vcm))
        if "vcmo" in self.lane_nets:
            nets.append("vcmo")
        for p, n in self.dacs.values():
            nets += [p, n]
        return list(dict.fromkeys(nets))

    def afe_net(self, net):
        """Top-level name of a net of the afe subcircuit."""
        return self.afe_map[net] if net in self.afe_map else f"{self.afe_inst}.{net}"

    def stage_net(self, stage, net):
        """Top-level name of a net of a stage's subcircuit (a port: the net it is wired to)."""
        return self.afe_net(stage["ports"][net] if net in stage["ports"] else f"{stage['inst']}.{net}")

    def dev(self, stage, name, model):
        return f"@n.{self.afe_inst}.{stage['inst']}.{name}.n{model}"


# --------------------------------------------------------------------------- deck
def pwl(values):
    return ", ".join(f"{k},{v:.6g}" for k, v in enumerate(values))


def circuit_lines(design, header, netlist, vdd):
    """The lane's elements at the top level, its ports driven by sources."""
    lines = ["* lilpamrx afe_temp"] + [f".include {f}" for f in (header, netlist, LEVEL_FILES["afe"])]
    lines += [f"Vsup vddl 0 {vdd}"]
    for p in sorted(design.lane_nets & design.lane_ports):
        m = re.match(r"^(hi|lo|mid|roam)(\d+)$", p)
        if p in ("padp", "padn", "vddl"):
            continue
        elif p == "vss":
            lines.append("Vss vss 0 0")
        elif p == "en":
            lines.append(f"Ven en 0 {vdd}")
        elif p == "zero":
            lines.append("Vzero zero 0 0")
        elif m:
            lines.append(f"Vc_{p} {p} 0 {vdd if (CODES[m.group(1)] >> int(m.group(2))) & 1 else 0}")
        else:
            raise BenchError(f"lane/lane.sp: port {p} of the AFE or a DAC is not known to this bench")
    vd = [d for d, _ in POINTS]
    vc = [c for _, c in POINTS]
    lines += ["Vk k 0 dc 0",
              "Vd d 0 dc 0 ac 1",
              f"Bp ep 0 V = pwl(v(k), {pwl(vc)}) + (pwl(v(k), {pwl(vd)}) + v(d))/2",
              f"Bn en_ 0 V = pwl(v(k), {pwl(vc)}) - (pwl(v(k), {pwl(vd)}) + v(d))/2",
              # ideal pads for dc and ac; 50 ohm for the noise run (the far end's noise is not the AFE's)
              "Rsp ep padp 1m noisy=0",
              "Rsn en_ padn 1m noisy=0",
              "Cpp padp 0 200f",                  # pad and ESD (the channel model's)
              "Cpn padn 0 200f"]
    lines += [e[5] for e in design.elements] + design.load
    # short each shelf capacitor for the dc sweeps; opened again for ac and noise
    lines += [f"Rshort_{name} {a} {b} 1m" for name, a, b in design.shelves]
    return lines


def rest_deck(design, header, netlist, vdd):
    """The rest point at 25 C, every node printed: the node sets of the main deck."""
    lines = circuit_lines(design, header, netlist, vdd)
    # straight to gmin stepping: Newton from zero fails here after its 100 iterations
    ctl = ["set noaskquit", "option numdgt=12", "option noopiter", f"option temp={T_TRAIN}",
           f"alter vk dc = {K_REST}", "op", "print all"]
    return "\n".join(lines + [".control"] + ctl + [".endc", ".end"]) + "\n"


def nodeset_lines(rest):
    """.nodeset lines from the rest deck's printed nodes (device-inner nodes and
    branch currents, named with '#', are not read as figures)."""
    nodes = sorted(rest)
    return [".nodeset " + " ".join(f"v({n})={rest[n]:.9g}" for n in nodes[i:i + 8]) for i in range(0, len(nodes), 8)]


def deck_text(design, header, netlist, vdd, nodesets):
    """One dc analysis over the index k and a run of temperatures gives the levels,
    compression, rest point and the pairs' and tails' operating points at the
    peak; ac and noise each solve their own operating point."""
    lines = circuit_lines(design, header, netlist, vdd)
    # start every operating point from the 25 C rest point: an ac or noise analysis
    # solves its point from zero, and gmin stepping takes about 400 iterations there,
    # against about 10 from the node sets
    lines += nodesets
    o_p, o_n = design.out
    save = ["all"]
    for st in design.stages:
        for d, mdl in st["pair"] + st["tails"]:
            save += [f"{design.dev(st, d, mdl)}[{q}]" for q in ("vds", "vdss", "ids")]
    probes = [f"v({n})" for n in design.probe_nets()] + ["i(vsup)"] + save[1:]
    # reltol 1e-5: at the default 1e-3 Newton stops up to 5e-4 short of the point (level
    # ratio at -40 C, midband gain); a few more iterations, and the figures agree with a
    # 1e-7 run within 0.01 %
    ctl = ["set noaskquit", "set wr_vecnames", "set wr_singlescale", "option numdgt=9", f"option reltol={RELTOL:g}",
           "save " + " ".join(save)]
    for i, grp in enumerate(temp_groups(TEMPS) + temp_groups([T_TRAIN])):
        step = grp[1] - grp[0] if len(grp) > 1 else 1
        ctl += [f"dc vk 0 {len(POINTS) - 1} 1 temp {grp[0]} {grp[-1]} {step}",
                f"wrdata dc{i}.txt " + " ".join(probes)]
    ctl += ["alter vk dc = %d" % K_REST] + [f"alter rshort_{name} = 1e12" for name, *_ in design.shelves]
    for t in list(TEMPS) + [T_TRAIN]:
        s = tname(t)
        ctl += [f"option temp={t}", f"ac lin 1 {F_MID:g} {F_MID:g}",
                f"let gmid_{s} = abs((v({o_p}) - v({o_n}))/(v(padp) - v(padn)))", f"print gmid_{s}"]
    ctl += ["alter rsp = 50", "alter rsn = 50"]
    for t in NOISE_TEMPS:
        s = tname(t)
        ctl += [f"option temp={t}",
                f"noise v({o_p},{o_n}) vd dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                f"let onoise_uv_{s} = 1e6*onoise_total", f"print onoise_uv_{s}"]
    lines += [".control"] + ctl + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def slicer_noise_deck(header, netlist, cm, temp):
    """The slicer designer's noise deck at the AFE's output CM and temperature `temp`.
    Its input-referred noise over the midband gain is the slicer's share at the pad."""
    if not SLICER_NOISE_DECK.is_file():
        raise BenchError(f"{SLICER_NOISE_DECK} is missing")
    text = SLICER_NOISE_DECK.read_text()
    inc = re.compile(r"^\.include\s+cells/slicer\.sp\s*$", re.M)
    vcm = re.compile(r"^\.param\s+vcm\s*=\s*\S+\s*$", re.M)
    ctl = re.compile(r"^\.control\s*$", re.M)
    for what, rx in (("'.include cells/slicer.sp'", inc), ("'.param vcm='", vcm), ("'.control'", ctl)):
        if len(rx.findall(text)) != 1:
            raise BenchError(f"{SLICER_NOISE_DECK}: expected one {what} line; the deck changed")
    text = inc.sub(f".include {header}\n.include {netlist}", text)
    text = vcm.sub(f".param vcm={cm:.4f}", text)
    return ctl.sub(f".control\noption temp={temp}", text)


# --------------------------------------------------------------------------- figures
def read_sweeps(folder, design):
    """{temperature: {vector: array over k}} from the dc runs' wrdata files."""
    out = {}
    for i, grp in enumerate(temp_groups(TEMPS) + temp_groups([T_TRAIN])):
        f = folder / f"dc{i}.txt"
        if not f.is_file():
            raise BenchError(f"{f} missing: the dc sweep did not run")
        with open(f) as fh:
            names = fh.readline().split()
        data = np.loadtxt(f, skiprows=1, ndmin=2)
        n = len(POINTS)
        if data.shape != (n * len(grp), len(names)):
            raise BenchError(f"{f}: {data.shape} values, expected {n * len(grp)} rows of {len(names)}")
        for j, t in enumerate(grp):
            out[t] = {nm.lower(): data[j * n:(j + 1) * n, c] for c, nm in enumerate(names)}
    return out


def need(f, key):
    if key not in f:
        raise BenchError(f"figure {key} missing from the ngspice log (a failed measure or print)")
    v = f[key]
    if not math.isfinite(v):
        raise BenchError(f"figure {key} is not finite ({v})")
    return v


def vec(sweep, name):
    key = name.lower()
    if key not in sweep:
        raise BenchError(f"vector {name} missing from the dc sweep")
    v = sweep[key]
    if not np.all(np.isfinite(v)):
        raise BenchError(f"vector {name} is not finite")
    return v


def figures_at(t, sw, f, design):
    """One temperature's figures from its dc sweep and ac."""
    def v(net):
        return vec(sw, f"v({net})")

    def diff(p, n):
        return v(p) - v(n)

    o_p, o_n = design.out
    x = diff("padp", "padn")
    y = diff(o_p, o_n)
    r = {"temp_c": t}
    r["cm_pad_v"] = (v("padp")[K_REST] + v("padn")[K_REST]) / 2
    r["cm_out_v"] = (v(o_p)[K_REST] + v(o_n)[K_REST]) / 2
    r["i_supply_ma"] = -1e3 * vec(sw, "i(vsup)")[K_REST]
    if design.vcm:
        r["vcm_v"] = v(design.afe_net(design.vcm))[K_REST]
    if "vcmo" in design.lane_nets:
        r["vcmo_v"] = v("vcmo")[K_REST]
    g = need(f, f"gmid_{tname(t)}")
    r["gain_mid_db"] = 20 * math.log10(g)
    g0 = (y[K_SMALL[1]] - y[K_SMALL[0]]) / (x[K_SMALL[1]] - x[K_SMALL[0]])
    r["gain_dc_db"] = 20 * math.log10(abs(g0))
    lv = [y[k] for k in K_LEVELS]
    sp = [lv[i + 1] - lv[i] for i in range(3)]
    if min(sp) <= 0:
        raise BenchError(f"levels not monotonic at {t} C: {lv}")
    r["level_ratio"] = min(sp) / max(sp)
    r["l3_mv"] = 1e3 * (lv[3] - lv[0]) / 2
    a, b = K_PEAK
    r["compression_afe_pct"] = 100 * (1 - (y[b] - y[a]) / (x[b] - x[a]) / g0)
    r["out_peak_mv"] = 1e3 * (y[b] - y[a]) / 2
    for st in design.stages:
        lb = st["label"]
        yi = diff(design.afe_net(st["inp"]), design.afe_net(st["inn"]))
        yo = diff(design.afe_net(st["outp"]), design.afe_net(st["outn"]))
        s0 = (yo[K_SMALL[1]] - yo[K_SMALL[0]]) / (yi[K_SMALL[1]] - yi[K_SMALL[0]])
        r[f"compression_{lb}_pct"] = 100 * (1 - (yo[b] - yo[a]) / (yi[b] - yi[a]) / s0)
        r[f"peak_in_{lb}_mv"] = 1e3 * (yi[b] - yi[a]) / 2
        r[f"cm_{lb}_out_v"] = (v(design.afe_net(st["outp"]))[K_REST] + v(design.afe_net(st["outn"]))[K_REST]) / 2
        r[f"source_{lb}_v"] = min(v(design.stage_net(st, n))[K_REST] for n in st["src"])
        r[f"itail_{lb}_ma"] = 1e3 * sum(abs(vec(sw, f"{design.dev(st, d, m)}[ids]")[K_REST]) for d, m in st["tails"])
        ks = list(K_OP_PEAK)
        r[f"sat_margin_{lb}_v"] = min(
            float(np.min(np.abs(vec(sw, f"{design.dev(st, d, m)}[vds]")[ks]) - np.abs(vec(sw, f"{design.dev(st, d, m)}[vdss]")[ks])))
            for d, m in st["pair"])
        r[f"tail_vds_{lb}_v"] = min(float(np.min(np.abs(vec(sw, f"{design.dev(st, d, m)}[vds]")[ks])))
                                    for d, m in st["tails"])
        r[f"tail_margin_{lb}_v"] = min(
            float(np.min(np.abs(vec(sw, f"{design.dev(st, d, m)}[vds]")[ks]) - np.abs(vec(sw, f"{design.dev(st, d, m)}[vdss]")[ks])))
            for d, m in st["tails"])
    labels = [st["label"] for st in design.stages]
    r["sat_margin_v"] = min(r[f"sat_margin_{lb}_v"] for lb in labels)
    r["tail_vds_v"] = min(r[f"tail_vds_{lb}_v"] for lb in labels)
    for k, (p, n) in design.dacs.items():
        r[f"dac_{k}_mv"] = 1e3 * (v(p)[K_REST] - v(n)[K_REST])
        r[f"dac_cm_error_{k}_mv"] = 1e3 * ((v(p)[K_REST] + v(n)[K_REST]) / 2 - r["cm_out_v"])
        r[f"threshold_ratio_{k}"] = r[f"dac_{k}_mv"] / r["l3_mv"]
    if t in NOISE_TEMPS:
        r["afe_noise_pad_uv"] = need(f, f"onoise_uv_{tname(t)}") / g
    return r


def main():
    def out(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        header, netlist = signoff_inputs()
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR not set")
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_VDD missing or not a number")
        hv = re.search(r"^\.param\s+vdd\s*=\s*([-+\d.eE]+)", Path(header).read_text(), re.M)
        if not hv or abs(float(hv.group(1)) - vdd) > 1e-9:
            raise BenchError(f"the header's vdd ({hv.group(1) if hv else 'none'}) is not SIGNOFF_VDD ({vdd})")
        design = Design(netlist)
        print(f"note: corner {os.environ.get('SIGNOFF_CORNER', '?')} ({os.environ.get('SIGNOFF_PROCESS', '?')}), "
              f"{vdd} V; {', '.join(str(t) for t in TEMPS)} C and {T_TRAIN} C; stages "
              f"{', '.join(s['label'] for s in design.stages)}; DAC codes "
              + ", ".join(f"{k} {c}" for k, c in CODES.items())
              + f"; slicer bank as {len(design.load)} capacitors on the AFE output", flush=True)
        for name, a, b in design.shelves:
            print(f"note: shelf capacitor {name} ({a}, {b}) shorted in the dc sweeps: static levels, compression "
                  "and margins in band; open for the midband gain and the noise", flush=True)
        rest = run_deck(rest_deck(design, header, netlist, vdd), work / "rest", name="rest")
        missing = [n for n in design.probe_nets() if n not in rest]
        if missing:
            raise BenchError(f"the rest deck printed no voltage for {', '.join(missing[:5])}")
        folder = work / "afe"
        f = run_deck(deck_text(design, header, netlist, vdd, nodeset_lines(rest)), folder, name="afe")
        sweeps = read_sweeps(folder, design)
        temps = list(TEMPS) + [T_TRAIN]
        rows = {t: figures_at(t, sweeps[t], f, design) for t in temps}
        for t in SLICER_NOISE_TEMPS:
            fs = run_deck(slicer_noise_deck(header, netlist, rows[t]["cm_out_v"], t),
                          work / f"slicer_noise_{tname(t)}", name="slicer_noise")
            sl = 1e3 * need(fs, "noise_mv")
            g = 10 ** (rows[t]["gain_mid_db"] / 20)
            rows[t]["slicer_noise_uv"] = sl
            rows[t]["slicer_noise_pad_uv"] = sl / g
            rows[t]["noise_pad_uv"] = math.hypot(rows[t]["afe_noise_pad_uv"], sl / g)

        ref = rows[T_TRAIN]
        every = [rows[t] for t in temps]
        ends = (TEMPS[0], TEMPS[-1])
        out("t_first_c", TEMPS[0])
        out("t_last_c", TEMPS[-1])
        for key, stem, unit in (("gain_mid_db", "gain_mid", "db"), ("level_ratio", "level_ratio_static", ""),
                                ("l3_mv", "l3", "mv"), ("cm_out_v", "cm_out", "v")):
            for t in sorted(rows):
                out(f"{stem}_{tname(t)}" + (f"_{unit}" if unit else ""), rows[t][key])
        gains = [r["gain_mid_db"] for r in every]
        out("gain_var_db", max(gains) - min(gains))
        out("level_ratio_static_min", min(r["level_ratio"] for r in every))
        drift = {t: 100 * (rows[t]["l3_mv"] / ref["l3_mv"] - 1) for t in TEMPS}
        for t in ends:
            out(f"l3_drift_{tname(t)}_pct", drift[t])
        out("l3_drift_max_pct", max(abs(d) for d in drift.values()))
        for k in CODES:
            out(f"dac_cm_err_{k}_max_mv", max(abs(r[f"dac_cm_error_{k}_mv"]) for r in every))
        out("dac_cm_err_max_mv", max(abs(r[f"dac_cm_error_{k}_mv"]) for r in every for k in CODES))
        for st in design.stages:
            lb = st["label"]
            out(f"sat_margin_{lb}_min_v", min(r[f"sat_margin_{lb}_v"] for r in every))
        out("sat_margin_min_v", min(r["sat_margin_v"] for r in every))
        for st in design.stages:
            lb = st["label"]
            out(f"tail_vds_{lb}_min_v", min(r[f"tail_vds_{lb}_v"] for r in every))
        out("tail_vds_min_v", min(r["tail_vds_v"] for r in every))
        for st in design.stages + [{"label": "afe"}]:
            lb = st["label"]
            for t in ends:
                out(f"compression_{lb}_{tname(t)}_pct", rows[t][f"compression_{lb}_pct"])
            out(f"compression_{lb}_max_pct", max(r[f"compression_{lb}_pct"] for r in every))
        drifts, spreads = [], []
        for k in CODES:
            d = 100 * max(abs(r[f"dac_{k}_mv"] / ref[f"dac_{k}_mv"] - 1) for r in every)
            rs = [r[f"threshold_ratio_{k}"] for r in every]
            sp = 100 * (max(rs) - min(rs)) / ref[f"threshold_ratio_{k}"]
            out(f"dac_{k}_25_mv", ref[f"dac_{k}_mv"])
            out(f"dac_drift_{k}_pct", d)
            out(f"threshold_ratio_spread_{k}_pct", sp)
            drifts.append(d)
            spreads.append(sp)
        out("dac_drift_max_pct", max(drifts))
        out("threshold_ratio_spread_pct", max(spreads))
        print(f"note: threshold-to-level ratio spread {max(spreads):.2f} % against the eye budget's 5 % "
              f"({'within' if max(spreads) <= 5 else 'over'}; printed, not a row)", flush=True)
        for t in NOISE_TEMPS:
            out(f"afe_noise_pad_{tname(t)}_uv", rows[t]["afe_noise_pad_uv"])
        for t in SLICER_NOISE_TEMPS:
            out(f"slicer_noise_{tname(t)}_uv", rows[t]["slicer_noise_uv"])
            out(f"noise_pad_{tname(t)}_uv", rows[t]["noise_pad_uv"])
        out("noise_pad_uv", max(rows[t]["noise_pad_uv"] for t in SLICER_NOISE_TEMPS))
        # node common modes and VDS for the datasheet: -40, 25 and 105 C
        table = ["cm_pad_v", "vcm_v", "vcmo_v"] + [f"cm_{st['label']}_out_v" for st in design.stages] \
            + [f"{a}_{st['label']}_{u}" for st in design.stages
               for a, u in (("source", "v"), ("itail", "ma"), ("tail_vds", "v"), ("tail_margin", "v"), ("sat_margin", "v"))] \
            + ["i_supply_ma"]
        for t in (TEMPS[0], T_TRAIN, TEMPS[-1]):
            for key in table:
                if key in rows[t]:
                    stem, unit = key.rsplit("_", 1)
                    out(f"{stem}_{tname(t)}_{unit}", rows[t][key])
        keys = sorted({k for r in every for k in r})
        with open(work / "afe_temp.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["figure"] + [f"{t} C" for t in sorted(rows)])
            for key in keys:
                w.writerow([key] + [f"{rows[t][key]:.6g}" if key in rows[t] else "" for t in sorted(rows)])
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)
        out("cpu_s", ru.ru_utime + ru.ru_stime)
    except (BenchError, SimError) as e:
        print(f"afe_temp.py: error: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
