# ctle layout: the kit's device PCells (KLayout) placed and wired with gdstk.
import os
import subprocess
import sys
import tempfile
from pathlib import Path

# sizes, as cells/ctle.sp (MOS: w total um, l um, ng fingers; rppd and cmim: w, l um)
PAIR = dict(w=200, l=0.13, ng=40, units=2)     # XM1, XM2
TAIL = dict(w=570, l=1.0, ng=114, units=6)     # XMt1, XMt2
DIODE = dict(w=10, l=1.0, ng=2)                # XMd
SINK = dict(w=30, l=1.0, ng=6)                 # XMl1, XMl2
DUMMY = dict(w=10, l=0.13, ng=2)               # pair row ends, not in the schematic
RS = dict(w=2, l=15.9, m=6)                    # XRs
CS = dict(w=32, l=32)                          # XCs
CX = dict(w=8, l=8)                            # XCx
CF = dict(w=31, l=31)                          # XCf1, XCf2
RL = dict(w=2, l=5.08, m=6)                    # XR1, XR2
RSH = dict(w=2, l=8.8)                         # XRl1, XRl2

WF = 5.0                                       # finger width of every MOS, as drawn below
for d in (PAIR, TAIL, DIODE, SINK, DUMMY):
    assert d["ng"] % d.get("units", 1) == 0 and abs(d["w"] / d["ng"] - WF) < 1e-9, d

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/layout"
PNG = ROOT / "doc/plots/ctle_layout.png"


def pcells(path):
    """Under $PYTHON_EXE: one static cell a device variant, from the kit's PCells."""
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    def mos(d, units=1):
        return "nmos", dict(w=f"{d['w'] / units:g}u", l=f"{d['l']:g}u", ng=d["ng"] // units)

    def res(d):
        return "rppd", dict(w=f"{d['w']:g}u", l=f"{d['l']:g}u", b=0)

    variants = {"pair": mos(PAIR, PAIR["units"]), "tail": mos(TAIL, TAIL["units"]), "diode": mos(DIODE),
                "sink": mos(SINK), "dummy": mos(DUMMY), "rs": res(RS), "rl": res(RL), "rsh": res(RSH)}
    variants.update({name: ("cmim", dict(w=f"{d['w']:g}u", l=f"{d['l']:g}u")) for name, d in (("cs", CS), ("cx", CX), ("cf", CF))})
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (pcell, params) in variants.items():
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
        static.name = name
        layout.delete_cell(proxy.cell_index())
    layout.write(str(path))


if __name__ == "__main__" and sys.argv[1:2] == ["--pcells"]:
    pcells(sys.argv[2])
    sys.exit()

import gdstk  # noqa: E402

# layers (GDS number, datatype 0; labels on the metal's text purpose)
ACTIV, POLY, CONT, PSD = 1, 5, 6, 14
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}     # 6 is TopMetal1
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}             # 5 is TopVia1
TEXT = 25

OUT.mkdir(parents=True, exist_ok=True)
# Give the kit's PCell library a temp folder of its own: it writes and removes
# fixed file names there, so two layouts made at once (the faults' copies)
# delete each other's files
with tempfile.TemporaryDirectory(prefix="ctle_pcells_") as own_tmp:
    subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), __file__, "--pcells",
                    str(OUT / "ctle_devices.gds")], check=True, env=dict(os.environ, TMPDIR=own_tmp))
lib = gdstk.Library("ctle")
devices = {}
for cell in gdstk.read_gds(OUT / "ctle_devices.gds").cells:
    devices[cell.name] = cell
    lib.add(cell)
top = lib.new_cell("ctle")
here = [top]                                        # the cell being drawn


def box(layer, x0, y0, x1, y1):
    here[-1].add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer))


def cuts(layer, x0, y0, x1, y1, size, space, margin):
    """An array of cuts centred in a box, at least one."""
    x0, x1, y0, y1 = x0 + margin, x1 - margin, y0 + margin, y1 - margin
    nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    ox, oy = (x0 + x1 - nx * size - (nx - 1) * space) / 2, (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            box(layer, x, y, x + size, y + size)


def via(low, high, x0, y0, x1, y1):
    """Metals low..high over a box, joined by via arrays."""
    for n in range(low, high + 1):
        box(METAL[n], x0, y0, x1, y1)
    for n in range(low, high):
        if n == 5:
            cuts(VIA[5], x0, y0, x1, y1, 0.42, 0.42, 0.45)
        else:
            cuts(VIA[n], x0, y0, x1, y1, 0.19, 0.29, 0.06)


def place(name, x, y, **kw):
    here[-1].add(gdstk.Reference(devices[name], (x, y), **kw))


def label(text, metal, x, y):
    top.add(gdstk.Label(text, (x, y), layer=METAL[metal], texttype=TEXT))


def swap(net):
    """The net of the mirrored half."""
    return {"p": net[:-1] + "n", "n": net[:-1] + "p"}.get(net[-1], net)


# MOS unit: the PCell, its Metal1 strips widened for Via1, source and drain
# straps on Metal2 across the active, a gate bar on poly and Metal1 with its
# own Metal2 strap. Strip i is a source for even i.
SRC, DRN, GATE = (0.4, 2.2), (2.8, 4.6), (WF + 0.2, WF + 0.5)
ROW = WF + 2.4                                     # row pitch


def mos(name, d, x, y, units=1, dummy=False):
    """Place a unit at its active's corner; return its right edge."""
    ng, pitch = d["ng"] // units, d["l"] + 0.38
    width = ng * pitch + 0.3
    place(name, x, y)
    gx0, gx1 = x + 0.34, x + 0.34 + (ng - 1) * pitch + d["l"]
    box(POLY, gx0, y + WF + 0.1, gx1, y + WF + 0.6)
    cuts(CONT, gx0, y + WF + 0.1, gx1, y + WF + 0.6, 0.16, 0.24, 0.17)
    box(METAL[1], x + 0.24, y + GATE[0], x + width - 0.24, y + GATE[1])
    for i in range(ng + 1):
        sx = x + 0.15 + i * pitch
        box(METAL[1], sx - 0.11, y, sx + 0.11, y + WF)
        strap = SRC if i % 2 == 0 or dummy else DRN
        cuts(VIA[1], sx - 0.11, y + strap[0], sx + 0.11, y + strap[1], 0.19, 0.29, 0.0)
        if dummy:                                  # gate tied to its strips
            box(METAL[1], sx - 0.11, y + WF - 0.5, sx + 0.11, y + GATE[1])
    box(METAL[2], x, y + SRC[0], x + width, y + SRC[1])
    if not dummy:
        box(METAL[2], x, y + DRN[0], x + width, y + DRN[1])
        box(METAL[2], x + 0.24, y + GATE[0], x + width - 0.24, y + GATE[1])
        cuts(VIA[1], x + 0.24, y + GATE[0], x + width - 0.24, y + GATE[1], 0.19, 0.29, 0.055)
    return x + width


def strips(name, d, xs, y, heads=((), ())):
    """rppd strips at left edges xs, body from y; Via1 on the heads listed (bottom, top) by index."""
    for i, x in enumerate(xs):
        place(name, x, y)
        for k, (y0, y1) in enumerate(((y - 0.43, y - 0.13), (y + d["l"] + 0.13, y + d["l"] + 0.43))):
            if i in heads[k]:
                cuts(VIA[1], x + 0.02, y0, x + d["w"] - 0.02, y1, 0.19, 0.29, 0.055)


RAIL = 1.2                                         # Metal3 rail width in the tail array
PRAIL = 1.0                                        # and over the pair


def rail(x, y0, y1, w, drops=(), bus=None):
    """A Metal3 rail, with Via2 onto the Metal2 straps at drops (y ranges) and Via3 onto a Metal4 bus."""
    box(METAL[3], x, y0, x + w, y1)
    for s0, s1 in drops:
        via(2, 3, x, s0, x + w, s1)
    if bus:
        via(3, 4, x, bus[0], x + w, bus[1])


def tap(x0, y0, x1, y1):
    """Substrate tie: Activ in pSD, contacts, Metal1."""
    box(ACTIV, x0, y0, x1, y1)
    box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    cuts(CONT, x0, y0, x1, y1, 0.16, 0.2, 0.12)
    box(METAL[1], x0, y0, x1, y1)


def ring(x0, y0, x1, y1, w=1.0):
    """A tap ring; the sides stop short of the corners' contacts."""
    for box_ in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)):
        tap(*box_)


# tails and mirror: 4 columns x 3 rows of tail units (ABBA, BAAB, ABBA: A is
# XMt1), symmetric about the array's axis XT; the mirror row on top, centred on
# the stack's axis XS; a substrate tie in every column gap
tail_width = TAIL["ng"] // TAIL["units"] * (TAIL["l"] + 0.38) + 0.3
COL = tail_width + 4.0
WT = 4 * COL - 4.0                                 # array width
XT = WT / 2
TAIL_ROWS = [0, 1, 2]
assert 4 * len(TAIL_ROWS) == 2 * TAIL["units"] and PAIR["units"] == 2
MIRROR_ROW = 3
TOP_T = MIRROR_ROW * ROW + GATE[1]
BUS = {"sp": (TOP_T + 1.5, TOP_T + 2.9), "sn": (TOP_T + 3.7, TOP_T + 5.1), "ibias": (TOP_T + 5.9, TOP_T + 7.3)}
SLOT = {"vss": 1.0, "sp": 7.5, "sn": 13.5, "ibias": 20.5}    # left half's columns, from their edge
RING = (-6.0, -6.0)                                # guard ring's lower-left (outer)
# output rails in free slots of columns 0 and 1; the stack's axis between them
OUT_X = SLOT["vss"] + RAIL + 1.3
XS = (OUT_X + RAIL + COL + SLOT["ibias"] + RAIL + 1.3) / 2

for c in range(4):
    for r in TAIL_ROWS:
        mos("tail", TAIL, c * COL, r * ROW, TAIL["units"])
    for net, s in SLOT.items():
        rx = c * COL + s if c < 2 else 2 * XT - (3 - c) * COL - s - RAIL
        drops = []
        for r in TAIL_ROWS:
            a = (c in (0, 3)) != (r % 2 == 1)
            strap = {"vss": SRC, "ibias": GATE, "sp": DRN if a else None, "sn": None if a else DRN}[net]
            if strap:
                drops.append((r * ROW + strap[0], r * ROW + strap[1]))
        if net in ("vss", "ibias"):                # the mirror row's straps
            strap = SRC if net == "vss" else GATE
            drops.append((MIRROR_ROW * ROW + strap[0], MIRROR_ROW * ROW + strap[1]))
        if net == "vss":
            rail(rx, RING[1], TOP_T, RAIL, drops)
            via(1, 3, rx, RING[1], rx + RAIL, RING[1] + 1.0)
        else:
            rail(rx, 0, BUS[net][1], RAIL, drops, BUS[net])
for x in [-2.5, WT + 1.5] + [c * COL + tail_width + 1.5 for c in range(3)]:   # substrate ties, into the ring
    tap(x, RING[1] + 1.0, x + 1.0, MIRROR_ROW * ROW - 1.0)
for net, (y0, y1) in BUS.items():
    box(METAL[4], 0 if net != "ibias" else RING[0] + 2.5, y0, WT, y1)

# mirror row: sink (outn), diode, sink (outp) about XS; sources and gates
# strapped across the whole row, onto every vss and ibias rail
y = MIRROR_ROW * ROW
dw = DIODE["ng"] * (DIODE["l"] + 0.38) + 0.3
sw = SINK["ng"] * (SINK["l"] + 0.38) + 0.3
mos("diode", DIODE, XS - dw / 2, y)
box(METAL[2], XS - dw / 2 + 0.8, y + DRN[0], XS + dw / 2 - 0.8, y + GATE[1])   # diode: drain to gate
box(METAL[2], SLOT["vss"], y + SRC[0], WT - SLOT["vss"], y + SRC[1])
box(METAL[2], SLOT["vss"], y + GATE[0], WT - SLOT["vss"], y + GATE[1])
for side in (-1, 1):
    x0 = XS - dw / 2 - 2.0 - sw if side < 0 else XS + dw / 2 + 2.0
    mos("sink", SINK, x0, y)
    ex = OUT_X if side < 0 else 2 * XS - OUT_X - RAIL
    box(METAL[2], min(ex, x0), y + DRN[0], max(ex + RAIL, x0 + sw), y + DRN[1])

# stack on the axis above the buses: Rs, its sp and sn straps
Y_RS = BUS["ibias"][1] + 3.2
RS_X = [XS - 3.0 * (RS["m"] - 1) / 2 - 1.0 + 3.0 * i for i in range(RS["m"])]
strips("rs", RS, RS_X, Y_RS, (range(RS["m"]), range(RS["m"])))
PAD_X = XS - 20.0                                  # sp's pad to Cs; sn's is its point image
box(METAL[2], PAD_X, Y_RS - 1.6, XS + 12.0, Y_RS - 0.13)                    # sp strap
box(METAL[2], XS - 12.0, Y_RS + RS["l"] + 0.13, 2 * XS - PAD_X, Y_RS + RS["l"] + 1.6)   # sn strap
PAD = (0.63, 2.07)                                 # pad above the sp strap (below the sn strap)
box(METAL[2], PAD_X, Y_RS - 1.6, PAD_X + 6.3, Y_RS + PAD[1])
via(2, 5, PAD_X, Y_RS + PAD[0], PAD_X + 6.3, Y_RS + PAD[1])
box(METAL[2], 2 * XS - PAD_X - 6.3, Y_RS + RS["l"] - PAD[1], 2 * XS - PAD_X, Y_RS + RS["l"] + 1.6)
via(2, 5, 2 * XS - PAD_X - 6.3, Y_RS + RS["l"] - PAD[1], 2 * XS - PAD_X, Y_RS + RS["l"] - PAD[0])

# Cs beside the stack: sp on its top plate (TopMetal1), sn on its bottom plate (Metal5)
CS_X, CS_Y = 2 * XS - OUT_X + 2.5, Y_RS - 1.0
place("cs", CS_X, CS_Y)
box(METAL[6], PAD_X, Y_RS + 0.2, CS_X + 6.0, Y_RS + 2.5)
cuts(VIA[5], PAD_X, Y_RS + PAD[0], PAD_X + 6.3, Y_RS + PAD[1], 0.42, 0.42, 0.45)
box(METAL[5], 2 * XS - PAD_X - 6.3, Y_RS + RS["l"] - PAD[1], CS_X, Y_RS + RS["l"] - PAD[0])
box(METAL[5], CS_X - 1.6, CS_Y, CS_X, Y_RS + RS["l"] - PAD[0])                 # down the plate's edge, any size

# the pair: 2 x 2 units of 20 fingers (A B / B A) with dummies at the row ends;
# six rails a column
Y_P = Y_RS + RS["l"] + 5.5
pw = PAIR["ng"] // PAIR["units"] * (PAIR["l"] + 0.38) + 0.3
mw = DUMMY["ng"] * (DUMMY["l"] + 0.38) + 0.3
PX = XS - 2.0 - pw                                 # left unit
PSLOT = {"sp": 0.3, "inp": 2.0, "dn": 3.7, "dp": 5.4, "inn": 7.1, "sn": 8.8}
for r in range(2):
    yr = Y_P + r * ROW
    for c in range(2):
        x = PX if c == 0 else XS + 2.0
        mos("pair", PAIR, x, yr, PAIR["units"])
        xm = x - 1.0 - mw if c == 0 else x + pw + 1.0
        mos("dummy", DUMMY, xm, yr, dummy=True)    # on the neighbour's source
        box(METAL[2], min(xm, x), yr + SRC[0], max(xm + mw, x + pw), yr + SRC[1])
PR = (PX - 1.0 - mw - 2.5, Y_P - 2.7, 2 * XS - PX + 1.0 + mw + 2.5, Y_P + ROW + GATE[1] + 2.5)
ring(*PR)                                          # the pair's own ring, a tie down its middle
tap(XS - 0.5, PR[1] + 1.0, XS + 0.5, PR[3] - 1.0)
box(METAL[1], RING[0], PR[1], PR[0], PR[1] + 1.0)  # to the guard ring
Y_L = Y_P + ROW + GATE[1] + 8.0                    # load strips' lower ends
TOP = Y_L + max(RL["l"], RSH["l"]) + 4.0           # pins
for c in range(2):
    for net0, s in PSLOT.items():
        net = net0 if c == 0 else swap(net0)
        rx = PX + s if c == 0 else 2 * XS - PX - s - PRAIL
        drops = []
        for r in range(2):
            a = (r == 0) == (c == 0)
            unit = {"sp": "S", "inp": "G", "dn": "D"} if a else {"sn": "S", "inn": "G", "dp": "D"}
            if net in unit:
                s0, s1 = {"S": SRC, "G": GATE, "D": DRN}[unit[net]]
                drops.append((Y_P + r * ROW + s0, Y_P + r * ROW + s1))
        if net == "sp":
            rail(rx, BUS["sp"][0], Y_P + ROW + GATE[1], PRAIL, drops + [(Y_RS - 1.6, Y_RS - 0.13)], BUS["sp"])
        elif net == "sn":
            rail(rx, BUS["sn"][0], Y_P + ROW + GATE[1], PRAIL, drops + [(Y_RS + RS["l"] + 0.13, Y_RS + RS["l"] + 1.6)],
                 BUS["sn"])
        elif net == "dn":
            rail(rx, Y_P, Y_L - 1.0, PRAIL, drops + [(Y_L - 2.0, Y_L - 1.0)])
        elif net == "dp":
            rail(rx, Y_P, Y_L - 2.6, PRAIL, drops + [(Y_L - 3.6, Y_L - 2.6)])
        else:                                      # inputs joined on Metal4 at the top
            y = TOP - 2.0 if net == "inp" else TOP - 3.6
            rail(rx, Y_P, TOP, PRAIL, drops, (y, y + 1.0))
            box(METAL[4], PX + PSLOT["inp"], y, 2 * XS - PX - PSLOT["inp"], y + 1.0)
            if c == 0:
                label(net, 3, rx + PRAIL / 2, TOP - 0.5)

# loads: 12 strips in a common centroid with p and n swapped about the axis,
# the level-shift resistors at the ends; drains on two Metal2 straps below
LOADS = "ABABBBAAABAB"                             # A: XR1 (dn)
assert len(LOADS) == 2 * RL["m"]
LX = [XS + 3.0 * (i - (len(LOADS) - 1) / 2) - 1.0 for i in range(-1, len(LOADS) + 1)]
for i, x in enumerate(LX):
    load = 0 < i <= len(LOADS)
    strips("rl" if load else "rsh", RL if load else RSH, [x], Y_L)
    box(METAL[1], x + 0.02, Y_L - 3.6, x + 1.98, Y_L - 0.13)
    drain = "dn" if i == 0 or load and LOADS[i - 1] == "A" else "dp"
    s0 = Y_L - 2.0 if drain == "dn" else Y_L - 3.6
    cuts(VIA[1], x + 0.02, s0, x + 1.98, s0 + 1.0, 0.19, 0.29, 0.055)
box(METAL[2], LX[0], Y_L - 2.0, LX[-1] + 2.0, Y_L - 1.0)                   # dn strap
box(METAL[2], LX[0], Y_L - 3.6, LX[-1] + 2.0, Y_L - 2.6)                   # dp strap
top_l = Y_L + RL["l"] + 0.13
for x in LX[1:-1]:
    cuts(VIA[1], x + 0.02, top_l, x + 1.98, top_l + 0.3, 0.19, 0.29, 0.055)
box(METAL[2], LX[1], top_l, LX[-2] + 2.0, top_l + 1.3)                      # vdd strap
label("vdd", 2, XS, top_l + 0.65)

# outputs: sink drains up the outer rails to the level-shift resistors' upper heads
top_s = Y_L + RSH["l"] + 0.13
for side, x in ((-1, LX[0]), (1, LX[-1])):
    net = "outn" if side < 0 else "outp"
    ex = OUT_X if side < 0 else 2 * XS - OUT_X - RAIL
    cuts(VIA[1], x + 0.02, top_s, x + 1.98, top_s + 0.3, 0.19, 0.29, 0.055)
    box(METAL[2], min(ex, x), top_s, max(ex + RAIL, x + 2.0), top_s + 0.8)
    rail(ex, MIRROR_ROW * ROW + DRN[0], TOP, RAIL, [(MIRROR_ROW * ROW + DRN[0], MIRROR_ROW * ROW + DRN[1]),
                                                    (top_s, top_s + 0.8)])
    label(net, 3, ex + RAIL / 2, TOP - 0.5)

# Cf1, Cx and Cf2 in a row above Cs: the drains on bottom plates (Metal5), the outputs
# and Cx's dp on top plates (TopMetal1). dp's strap ends in a stack onto Cf1's plate;
# dn's runs on under Cf1 and Cx to a stack on the Metal5 bridge of Cx and Cf2
DP_Y, DN_Y = (Y_L - 3.6, Y_L - 2.6), (Y_L - 2.0, Y_L - 1.0)
CF_X, CF_Y = CS_X + 3.0, DP_Y[0] - 4.5                  # on the straps, whatever Cs's size
CX_X, CX2_X = CF_X + CF["w"] + 5.0, CF_X + CF["w"] + 5.0 + CX["w"] + 3.0
CX_Y = DN_Y[0] - 3.0
XY = (DN_Y[1] + 0.8, DN_Y[1] + 2.8)                # Cx's top plate to dp
assert CS_Y + CS["l"] + 2.6 < CF_Y - 0.6 and CX_Y < DN_Y[0] - 1.0 and CX_Y + CX["l"] - 0.5 >= XY[1]
place("cf", CF_X, CF_Y)
place("cx", CX_X, CX_Y)
place("cf", CX2_X, CF_Y)
box(METAL[2], LX[-1] + 2.0, DP_Y[0], CF_X - 0.3, DP_Y[1])
via(2, 5, CF_X - 3.5, DP_Y[0], CF_X - 0.3, DP_Y[1])
box(METAL[2], LX[-1] + 2.0, DN_Y[0], CX2_X - 0.3, DN_Y[1])
via(2, 5, CX_X + CX["w"] + 0.3, DN_Y[0], CX2_X - 0.3, DN_Y[1])
box(METAL[5], CX_X + CX["w"] - 0.5, DN_Y[0] - 1.0, CX2_X + 0.5, DN_Y[1] + 1.0)      # dn bridge
# Cx's top plate onto dp: Cf1's bottom plate widened into the gap, TopVia1 there
# (the PCell's TopMetal1 stops only 0.14 um inside the MIM at 28 um)
box(METAL[5], CF_X + CF["w"], XY[0], CF_X + CF["w"] + 3.6, XY[1])
box(METAL[6], CF_X + CF["w"] + 2.0, XY[0], CX_X + 3.0, XY[1])
cuts(VIA[5], CF_X + CF["w"] + 2.0, XY[0], CF_X + CF["w"] + 3.6, XY[1], 0.42, 0.42, 0.45)
# outp: a stack from its rail onto Cf1's top plate
OP_Y = (DP_Y[1] + 8.0, DP_Y[1] + 11.0)
outp_x = 2 * XS - OUT_X - RAIL
via(3, 6, outp_x, OP_Y[0], outp_x + 2.5, OP_Y[1])
box(METAL[6], outp_x, OP_Y[0], CF_X + 2.0, OP_Y[1])
# outn: its rail up past the loads, then TopMetal1 over the row onto Cf2's top plate
ON_Y = (CF_Y + CF["l"] - 0.5 + 2.2, CF_Y + CF["l"] - 0.5 + 4.7)
rail(OUT_X, TOP, ON_Y[1], RAIL)
via(3, 6, OUT_X, ON_Y[0], OUT_X + 2.5, ON_Y[1])
box(METAL[6], OUT_X, ON_Y[0], CX2_X + CF["w"] - 2.0, ON_Y[1])
box(METAL[6], CX2_X + CF["w"] - 5.0, CF_Y + CF["l"] - 2.0, CX2_X + CF["w"] - 2.0, ON_Y[1])

# substrate guard ring, vss
RX1, RY1 = max(CX2_X + CF["w"] + 2.6, WT - RING[0]), max(TOP, ON_Y[1]) + 2.0
ring(RING[0], RING[1], RX1, RY1)
label("vss", 1, RING[0] + 0.5, RING[1] + 0.5)
label("ibias", 4, RING[0] + 3.0, (BUS["ibias"][0] + BUS["ibias"][1]) / 2)

lib.write_gds(OUT / "ctle.gds")


def plot(path):
    """The drawn layers, flat, for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    shown = [(ACTIV, "#2e8b57"), (POLY, "#b22222"), (METAL[1], "#1f4e9c"), (METAL[2], "#d08c1c"), (METAL[3], "#7b3f9e"),
             (METAL[4], "#2aa6a6"), (METAL[5], "#8a8a2a"), (METAL[6], "#555555"), (36, "#c8a2c8")]
    flat = top.copy("flat").flatten()
    fig, ax = plt.subplots(figsize=(8, 7.5), dpi=110)
    for layer, colour in shown:
        polys = [p.points for p in flat.polygons if p.layer == layer and p.datatype == 0]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=0.35))
    for text in top.labels:
        ax.annotate(text.text, text.origin, fontsize=7, ha="center", color="black")
    (x0, y0), (x1, y1) = top.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"ctle, {x1 - x0:.1f} x {y1 - y0:.1f} um (generated by layout/ctle.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


if "--png" in sys.argv:
    plot(PNG)
