"""ctle compact extraction: Magic's finger-level netlist with each MOS array merged into one device."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ng", "m", "ad", "as", "pd", "ps")


def number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def spice(value, unit=""):
    """A value in the unit's engineering suffix (u for lengths, p for areas)."""
    scale = {"u": 1e-6, "p": 1e-12}.get(unit, 1.0)
    return f"{value / scale:.9g}{unit}"


def lines(path):
    """Logical lines, continuations joined."""
    out = []
    for raw in Path(path).read_text().splitlines():
        s = raw.split(";")[0].strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        elif s:
            out.append(s)
    return out


def element(line):
    """(name, nodes, model, params) of an X line."""
    tok = line.split()
    params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
    plain = [t for t in tok[1:] if "=" not in t]
    return tok[0], plain[:-1], plain[-1], params


def schematic_orientation(path):
    """{(model, gate, bulk, l, {d, s}): (d, s)} of the schematic's MOS."""
    out = {}
    for line in lines(path):
        if line[0] in "xX":
            name, nodes, model, params = element(line)
            if MOS.match(model) and len(nodes) == 4:
                d, g, s, b = nodes
                out[(model.lower(), g, b, round(number(params["l"]), 12), frozenset((d, s)))] = (d, s)
    return out


def compact(extracted, orientation):
    head, subckt, mos, other, caps, res = [], None, defaultdict(list), [], defaultdict(float), []
    for line in lines(extracted):
        low = line.lower()
        if low.startswith("*"):
            continue
        if low.startswith(".subckt"):
            subckt = line
        elif low.startswith(".ends"):
            break
        elif subckt is None:
            head.append(line)
        elif low[0] == "x":
            name, nodes, model, params = element(line)
            if not (MOS.match(model) and len(nodes) == 4):
                other.append(line)                       # resistors and the MIM as extracted
                continue
            d, g, s, b = nodes
            ng = number(params.get("ng", "1"))
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("l",)))
            # key: per-finger width too, since PSP's nf takes equal fingers
            key = (model.lower(), g, b, round(number(params["l"]), 12),
                   round(number(params["w"]) / ng, 12), frozenset((d, s)), rest)
            mos[key].append((d, s, params))
        elif low[0] == "c":
            tok = line.split()
            a, b = sorted(tok[1:3])
            caps[(a, b)] += number(tok[3])
        elif low[0] == "r":
            res.append(line)
        else:
            raise ValueError(f"{extracted}: line not understood: {line}")
    if subckt is None:
        raise ValueError(f"{extracted}: no .subckt")

    devices = []
    for i, (key, fingers) in enumerate(sorted(mos.items(), key=lambda kv: (kv[0][1], sorted(kv[0][5]), kv[0][3]))):
        model, g, b, l, _, ds, rest = key
        # drain and source named as the schematic names them, else as most fingers do
        want = orientation.get((model, g, b, l, ds))
        if want is None:
            count = defaultdict(int)
            for d, s, _ in fingers:
                count[(d, s)] += 1
            want = max(sorted(count), key=lambda o: count[o])
        total = defaultdict(float)
        for d, s, p in fingers:
            m = number(p.get("m", "1"))
            flip = (d, s) != want and d != s
            for k in ("w", "ng"):
                total[k] += m * number(p.get(k, "1"))
            for k in ("ad", "as", "pd", "ps"):
                # a flipped finger's drain is the merged device's source
                src = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k] if flip else k
                total[k] += m * number(p.get(src, "0"))
        # one device of ng fingers, as the schematic: the kit divides its outer
        # fringe capacitance (cfrw) by ng, so Magic's single fingers carry ng times
        # the schematic's; as m copies they would keep Magic's
        params = [f"w={spice(total['w'], 'u')}", f"l={spice(l, 'u')}", f"ng={total['ng']:.0f}",
                  f"ad={spice(total['ad'], 'p')}", f"as={spice(total['as'], 'p')}",
                  f"pd={spice(total['pd'], 'u')}", f"ps={spice(total['ps'], 'u')}"] + [f"{k}={v}" for k, v in rest]
        devices.append(f"XM{i} {want[0]} {g} {want[1]} {b} {model} " + " ".join(params))
    capacitors = [f"C{i} {a} {b} {v:.6g}" for i, ((a, b), v) in enumerate(sorted(caps.items()))]
    return head, subckt, devices, other, capacitors, res, sum(len(f) for f in mos.values())


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("extracted", help="signoff's extraction (signoff extract CONFIG ctle)")
    ap.add_argument("out")
    ap.add_argument("--schematic", default=str(ROOT / "cells/ctle.sp"), help="names drain and source as it does")
    a = ap.parse_args()
    head, subckt, devices, other, capacitors, res, fingers = compact(a.extracted, schematic_orientation(a.schematic))
    text = [f"* ctle, compact extraction: generated by layout/ctle_extracted.py from {a.extracted}; do not edit",
            *head, subckt, *devices, *other, *capacitors, *res, ".ends " + subckt.split()[1]]
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(text) + "\n")
    ncap = sum(1 for line in lines(a.extracted) if line[0] in "cC")
    print(f"wrote {a.out}: {len(devices)} MOS from {fingers} fingers, {len(other)} other devices, "
          f"{len(capacitors)} capacitors from {ncap}, {len(res)} resistors")


if __name__ == "__main__":
    sys.exit(main())
