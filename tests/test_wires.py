"""Wire loads (DR-19): one plain capacitor a wire, owned by the level that routes it, none counted twice."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.afe_temp import parse_subckts  # noqa: E402

SOURCES = sorted((ROOT / "cells").glob("*.sp")) + sorted((ROOT / "lane").glob("*.sp"))
PENDING = ROOT / "signoff" / "pending"
PENDING_KEY = "tests-wires"
WIRE_WORD = re.compile(r"\bwires?\b", re.I)
WIRE_LENGTH = re.compile(r"\d\s*um\b[^;]*?->\s*~?\d+(\.\d+)?\s*fF", re.I)
LENGTH = re.compile(r"\d+(\.\d+)?\s*um\b", re.I)
GROUND = {"0", "gnd"}


# A capacitor is a wire when its own comment, else the comment block just above
# it, says "wire" or turns a length into a capacitance ("100 um -> 20 fF").
def is_wire(comment, block):
    text = comment if comment else block
    return bool(WIRE_WORD.search(text) or WIRE_LENGTH.search(text))


def is_capacitor(name, model):
    return name.startswith("c") or (name.startswith("x") and model.startswith("cap"))


def collect(files):
    """(wires, problems): every wire capacitor with its nets resolved from the
    top levels down, and every kit device, missing length or net pair twice."""
    subs, home = {}, {}
    for f in files:
        found = parse_subckts(Path(f).read_text(errors="replace"))
        for name, sub in found.items():
            if name in subs:
                raise AssertionError(f"subcircuit {name} defined in {home[name]} and {Path(f).name}")
            subs[name], home[name] = sub, Path(f).name
    used = {e[2] for sub in subs.values() for e in sub["elements"] if e[0].startswith("x")}
    tops = [n for n in subs if n not in used]
    wires, problems = [], []

    def walk(name, path, nets, depth):
        if depth > 20:
            raise AssertionError(f"subcircuit hierarchy deeper than 20 at {path}")
        sub = subs[name]

        def net(n):
            if n in GROUND:
                return "0"
            return nets.get(n, f"{path}.{n}")

        for elem, nodes, model, comment, block, _ in sub["elements"]:
            if elem.startswith("x") and model in subs:
                child = subs[model]
                if len(nodes) != len(child["ports"]):
                    problems.append(f"{home[name]}: {elem} has {len(nodes)} nodes, {model} {len(child['ports'])} ports")
                    continue
                walk(model, f"{path}.{elem}", {p: net(n) for p, n in zip(child["ports"], nodes)}, depth + 1)
            elif is_capacitor(elem, model) and len(nodes) >= 2 and is_wire(comment, block):
                wires.append(dict(file=home[name], cell=name, element=elem, model=model, path=path,
                                  pair=tuple(sorted((net(nodes[0]), net(nodes[1])))),
                                  comment=comment if comment else block))

    for top in tops:
        walk(top, top, {}, 0)
    for w in wires:
        where = f"{w['file']}: {w['element']} in {w['cell']} ({w['path']})"
        if w["element"].startswith("x"):
            problems.append(f"kit device as a wire: {where} is a {w['model']}; a wire is a plain capacitor")
        if not LENGTH.search(w["comment"]):
            problems.append(f"wire without its length: {where}: '{w['comment']}'")
    by_pair = {}
    for w in wires:
        by_pair.setdefault(w["pair"], []).append(w)
    for pair, ws in sorted(by_pair.items()):
        if len(ws) > 1:
            problems.append(f"net pair {pair[0]} - {pair[1]} counted {len(ws)} times: "
                            + "; ".join(f"{w['file']} {w['element']} in {w['cell']}" for w in ws))
    return wires, problems


def listed():
    if not PENDING.is_file():
        return False
    return any(ln.split()[0] == PENDING_KEY for ln in PENDING.read_text().splitlines() if ln.strip())


def judge(problems):
    """Fail on problems unless the miss is listed; fail on a listed miss that is gone."""
    # a listed miss is an expected failure, as signoff treats signoff/pending
    if problems and listed():
        pytest.xfail(f"listed miss ({PENDING_KEY} in signoff/pending): " + " | ".join(problems))
    assert not problems, "\n".join(problems)
    assert not listed(), f"nothing fails: remove {PENDING_KEY} from signoff/pending"


# --------------------------------------------------------------------------- known answers
CASES = ROOT / "tests" / "cases" / "wires"


def case(leaf):
    return [CASES / leaf, CASES / "top.sp"]


def test_known_answer_clean():
    wires, problems = collect(case("leaf_clean.sp"))
    assert problems == []
    assert len(wires) == 3                   # top's Cwm and the leaf's Cwi in each instance
    assert len({w["pair"] for w in wires}) == 3


def test_known_answer_twice_across_levels():
    _, problems = collect(case("leaf_double.sp"))
    # Xu's out is net m, which top also loads: one pair, two levels
    assert any("top.m" in p and "counted 2 times" in p for p in problems), problems


def test_known_answer_kit_device():
    _, problems = collect(case("leaf_kit.sp"))
    assert sum("kit device as a wire" in p for p in problems) == 2, problems


# --------------------------------------------------------------------------- the design
def test_wires_found():
    wires, _ = collect(SOURCES)
    assert len(wires) >= 10, f"only {len(wires)} wire capacitors found in cells/ and lane/: the parser is off"


def test_wires_design():
    _, problems = collect(SOURCES)
    judge(problems)


if __name__ == "__main__":          # list every wire
    wires, problems = collect(SOURCES)
    for w in wires:
        print(f"{w['file']:14s} {w['element']:8s} {w['path']:24s} {w['pair'][0]} - {w['pair'][1]}")
    print(f"\n{len(wires)} wire capacitors, {len(problems)} problems")
    for p in problems:
        print("  " + p)
