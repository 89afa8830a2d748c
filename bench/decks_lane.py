"""The lane's decks: one clock schedule, the far-end source, the lane instance."""
import os
from pathlib import Path

from bench.ngspice import SimError, run_deck, signoff_inputs

ROOT = Path(__file__).resolve().parents[1]

UI = 800e-12               # 1.25 GBd
TQ = 4 * UI                # quarter-rate clock period, 312.5 MHz
PHASE_STEP = 25e-12        # PHASE[4:0] moves every phase by PHASE * 25 ps
# One clock schedule for every deck, the analysis and the RTL harness:
# ph<p> starts its rising edge at T_CLK0 + PHASE*25 ps + p*UI + k*TQ.
T_CLK0 = 0.4e-9
CLK_EDGE = 50e-12          # 0..100 % (DR-21)
CLK_R = 100.0              # bench clock source impedance, ohm (DR-21)
# Far-end symbol n starts its edge at T_SRC + n*UI: one clock period after the
# clocks start, so that the kickback is periodic before the first symbol.
T_SRC = T_CLK0 + TQ
SRC_AMP = 0.8              # open-circuit zero-to-peak of L3 (1.6 Vppd open, 800 mVppd matched)
SRC_CM = 0.95              # far-end common mode, nominal
FAR_CM_RANGE = (0.92, 0.98)  # far-end common mode: the interface limit (datasheet)
SRC_EDGE = 80e-12          # source edges
TSTEP = 20e-12             # blocks' transients: print step and ngspice's largest time step
# The lane's transient ends a step on each sampling instant (DR-50): there the firing slicer's kickback moves
# the node by up to 0.5 mV a ps, and 20 ps steps without the breakpoints sampled it 1.2 mV rms off 10 ps steps
# with them (tt). 30 ps: 0.41 mV rms, 15 % less CPU; 40 ps: as many iterations, the SR edges 8 ps late.
LANE_TMAX = 30e-12
# The lane's transient: the pattern from rest, its history first with the
# clocks held (slicers in reset, no decisions), then the clocked symbols.
# Held against running clocks at tt: 7 % less CPU, the eyes within 0.01 mV.
N_UNCLOCKED = 56           # history: the model's eyes settle from 16 symbols, the transistors' from 56 (DR-34, tt),
                           # so the first sampled symbol (N_UNCLOCKED + N_LEAD / 2) is the 68th
# Start the stream this far into PRBS7Q, so that the sampled and checked symbols stay the pattern's
# symbols of 64 held ones: a phase samples about 40, less than a period, and other symbols moved its
# eyes by up to 0.8 mV (tt).
STREAM_START = 64 - N_UNCLOCKED
N_LEAD = 24                # clocked symbols before the checked ones: reset, retime pipeline, checker seeding
N_PREAMBLE = N_UNCLOCKED + N_LEAD
N_CHECKED = 131            # planned; the checker counts 128 at every slip (reset, seeding, pipeline; 129 gives 120)
N_TRAIL = 8
FIRST_SAMPLED = N_UNCLOCKED + N_LEAD // 2   # the first symbol of the transistor eye
T_LANE_CLK0 = T_CLK0 + N_UNCLOCKED * UI    # one period before the first clocked symbol
DAC = {                    # name: (bits, lsb V, offset in codes), threshold = (code - offset) * lsb
    "hi": (5, 8e-3, 0.0), "lo": (5, 8e-3, 0.0), "mid": (5, 4e-3, 15.5), "roam": (6, 10e-3, 31.5)}
N_SLICERS = 13
TRIM_BITS = 6
DAC_CELLS = ("dac_outer", "dac_mid", "dac_roam")
DAC_GATES_IREF = "25p"     # the DACs' ~290 unit gates on iref (cells/dacbias.sp)
DAC_GATES_VCMO = "0.4p"    # four CM-loop gates (4 x 4 um) on vcmo


class BenchError(RuntimeError):
    pass


def clock_start(phase, p, t0=T_CLK0):
    """Start of ph<p>'s first rising edge at PHASE `phase`, clocks from t0."""
    return t0 + phase * PHASE_STEP + p * UI


class Lane:
    """Builds and runs the lane's decks at one corner, in its own run folder."""

    def __init__(self, workdir):
        self.work = Path(workdir).resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        self.header, netlist = signoff_inputs()
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP missing or not a number")
        self.cells = [netlist]
        self.levels = [ROOT / "lane" / f for f in ("afe.sp", "slicers.sp", "lane.sp")]
        self.channel = ROOT / "channel" / "channel.sp"
        for f in self.levels + [self.channel]:
            if not f.is_file():
                raise BenchError(f"{f} is missing")

    def quiet_lane(self, dacs=True):
        """lane/lane.sp without its slicer bank, as subcircuit lane_quiet, for
        the DC, ac and noise decks: the slicers draw no DC current, and their
        ~600 devices (a bistable SR latch each) make every operating point
        take gmin stepping. Their load on the AFE output stands in as a
        capacitor a side: 13 inputs at 20.4 fF (deck slicer_kickback at tt:
        20.0 fF in reset, 20.8 fF evaluating, the kickback return's
        capacitors included) plus the bank's 75 fF input wire.

        With dacs False, also without the four DACs, as subcircuit lane_afe,
        for the pattern decks and the AFE's sweep, ac and noise: with the bank
        gone nothing reads their outputs, and their ~410 devices were most of
        each time step. dacbias stays, so iref and vcmo keep their operating
        point (the DACs hang only gates on them); the DACs' gate load on the
        two lines stands in as a capacitor each."""
        name = "lane_quiet" if dacs else "lane_afe"
        lines = (ROOT / "lane" / "lane.sp").read_text().splitlines()
        out, skip, found, dropped = [], False, False, 0
        for ln in lines:
            if skip and ln.startswith("+"):
                if ln.split()[-1] == "slicers":
                    skip = False
                continue
            skip = False
            if ln.upper().startswith("XSL"):
                found = True
                skip = ln.split()[-1] != "slicers"
                continue
            if not dacs and ln.split() and ln.split()[-1] in DAC_CELLS:
                dropped += 1
                continue
            if ln.startswith(".subckt lane ") or ln.strip() == ".ends lane":
                ln = ln.replace("lane", name, 1) if ln.startswith(".subckt") else f".ends {name}"
                if ln.startswith(".ends"):
                    out += [f"Rsr{i} sr{i} vss 1meg" for i in range(N_SLICERS)]
                    out += ["Cbankp ainp vss 340f", "Cbankn ainn vss 340f"]
                    if not dacs:
                        out += [f"Cdac_iref iref vss {DAC_GATES_IREF}", f"Cdac_vcmo vcmo vss {DAC_GATES_VCMO}"]
            out.append(ln)
        if not found:
            raise BenchError("lane/lane.sp: no slicer bank instance (Xsl ... slicers) to leave out")
        if not dacs and dropped != len(DAC):
            raise BenchError(f"lane/lane.sp: {dropped} DAC instances found, {len(DAC)} expected")
        what = "its slicers" if dacs else "its slicers and DACs"
        path = self.work / f"{name}.sp"
        path.write_text(f"* GENERATED by bench/decks_lane.py from lane/lane.sp: the lane without {what}\n"
                        + "\n".join(out) + "\n")
        return path

    def deck(self, title, body, control, temp=None, lane=True):
        files = [self.header] + self.cells + ((self.levels + [self.channel]) if lane else [])
        if lane == "quiet":
            files.append(self.quiet_lane())
        elif lane == "afe":
            files.append(self.quiet_lane(dacs=False))
        inc = "\n".join(f".include {f}" for f in files)
        opt = f"option temp={temp}\n" if temp is not None else ""
        # Straight to gmin stepping on the lane: the DC deck's 13 operating points (the DACs) each end there
        # after 100 lost Newton iterations; 5555 -> 4429 iterations at tt, the same solutions within 1 nV.
        # Not on the one-slicer decks: no iteration saved (6079 -> 6104), and slicer noise moved 0.08 % (ff_cold).
        noopiter = ".option noopiter\n" if lane else ""
        return (f"* lilpamrx {title}, corner {self.corner}\n{inc}\n"
                f".param vdd_n={self.vdd}\n{noopiter}{body}\n.control\n{opt}{control}\n.endc\n.end\n")

    def run(self, name, title, body, control, temp=None, lane=True, progress=None):
        try:
            return run_deck(self.deck(title, body, control, temp, lane), self.work / name, name=name,
                            progress=progress)
        except SimError as e:
            raise BenchError(str(e))

    # ------------------------------------------------------------ lane instance
    def lane_instance(self, codes=None, zero=0, trims=None, subckt="lane"):
        """The lane with its code, zero and trim inputs tied by sources; with
        codes None the code pins are left to nodes hi<b>, lo<b>, mid<b>, roam<b>
        that the deck drives."""
        v = self.vdd
        # The supply node is vddl, not vdd: see lane/lane.sp's ports.
        lines = ["Vdd vddl 0 {vdd_n}", "Ven en 0 {vdd_n}"]
        ports = []
        for name in ("hi", "lo", "mid", "roam"):
            bits = DAC[name][0]
            for b in range(bits - 1, -1, -1):
                if codes is not None:
                    lines.append(f"V{name}{b} {name}{b} 0 {v if (codes[name] >> b) & 1 else 0}")
                ports.append(f"{name}{b}")
        lines.append(f"Vzero zero 0 {v if zero else 0}")
        ports.append("zero")
        trims = trims if trims is not None else [0] * N_SLICERS
        if len(trims) != N_SLICERS or any(not 0 <= x < 64 for x in trims):
            raise BenchError(f"trims must be {N_SLICERS} codes 0..63, got {trims}")
        for i in range(N_SLICERS):
            for b in range(TRIM_BITS - 1, -1, -1):
                lines.append(f"Vt{i}_{b} t{i}_{b} 0 {v if (trims[i] >> b) & 1 else 0}")
                ports.append(f"t{i}_{b}")
        srs = [f"sr{i}" for i in range(N_SLICERS)]
        inst = ["Xl padp padn ph0 ph1 ph2 ph3 en"] + [f"+ {p}" for p in ports] + [f"+ {' '.join(srs)} vddl 0 {subckt}"]
        return "\n".join(lines + inst)

    def source(self, pwl_diff, cm=SRC_CM):
        """Ground-referenced far-end source: common mode cm, 2 x 50 ohm, open-circuit diff pwl."""
        pts_p = " ".join(f"{t:.5e} {cm + v / 2:.6f}" for t, v in pwl_diff)
        pts_n = " ".join(f"{t:.5e} {cm - v / 2:.6f}" for t, v in pwl_diff)
        return "\n".join([f"Vsp sp 0 PWL({pts_p})", f"Vsn sn 0 PWL({pts_n})",
                          "Rsp sp ap 50", "Rsn sn an 50", "Xch ap an padp padn channel"])

    def breakpoints(self, times):
        """A zero source on a node of its own with a corner at each time: ngspice
        ends a time step on each corner."""
        pts = " ".join(f"{t:.12e} 0" for t in sorted(times))
        return f"Vbrk brk 0 PWL(0 0 {pts})\nRbrk brk 0 1meg"

    def dc_source(self):
        """Far-end source for DC, AC and noise: common mode from Vcm, differential from Vd."""
        return "\n".join([f"Vcm scm 0 {SRC_CM}", "Vd sd 0 dc 0 ac 1",
                          "Esp sp scm sd 0 0.5", "Esn sn scm sd 0 -0.5",
                          "Rsp sp ap 50", "Rsn sn an 50", "Xch ap an padp padn channel"])

    def clocks(self, phase, run=True, nodes=("ph0", "ph1", "ph2", "ph3"), t0=T_CLK0):
        """Bench phases through CLK_R with CLK_EDGE edges (DR-21) from t0, or held low."""
        v = self.vdd
        out = []
        for p, node in enumerate(nodes):
            if run:
                td = clock_start(phase, p, t0)
                out.append(f"Vck{p} cks{p} 0 PULSE(0 {v} {td:.5e} {CLK_EDGE:.3e} {CLK_EDGE:.3e} "
                           f"{TQ / 2 - CLK_EDGE:.5e} {TQ:.5e})")
            else:
                out.append(f"Vck{p} cks{p} 0 0")
            out.append(f"Rck{p} cks{p} {node} {CLK_R:g}")
        return "\n".join(out)


def symbol_pwl(levels, t0=T_SRC, amp=SRC_AMP):
    """Open-circuit differential PWL of a symbol stream (values in -1..1) from t0."""
    pwl = [(0, 0), (t0, 0)]
    prev = 0.0
    for n, a in enumerate(levels):
        if a * amp == prev:
            continue                         # no corner for a repeated symbol: each corner is a breakpoint
        ts = t0 + n * UI
        if n:
            pwl.append((ts, prev))           # hold the previous symbol up to the edge
        pwl.append((ts + SRC_EDGE, a * amp))
        prev = a * amp
    return pwl
