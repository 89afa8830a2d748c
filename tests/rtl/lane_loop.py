"""rx_top in Icarus (rtl/tb/train_tb.sv) with the lane model in the loop, under cocotb.

One cocotb test a scenario; bench/train.py runs `train`, bench/rtl_bench.py the
rest. The run's settings come from the JSON file named by $LANE_LOOP_CONFIG
(params, phase, votes, seed, out, and optionally adapt: a value for the ADAPT
register; track_params and track_words: the lane model that `train` switches
to in RUN and the words it tracks there; ss_cold and ss_hot: the ss lane
models at -40 and 105 C). Each scenario writes out/NAME/result.json (its checks,
figures and CPU seconds) and out/NAME/trace.csv (codes and state a word clock),
`train` the same two files in out. A check that fails is recorded and the
scenario goes on to its end; an exception ends it. The rtl bench runs several
scenarios in one simulator, one after another: each resets rx_top for 8 words,
which also flushes the data registers that have no reset.
"""
import csv
import gc
import json
import os
import sys
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.handle import Immediate
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from bench import prbs  # noqa: E402
from model import lane_model  # noqa: E402

# States and causes (rtl/rx_seq.sv)
STATES = ("RESET", "BIAS_WAIT", "IDLE_CHECK", "CAL", "CAL_CHECK", "ADAPT", "RUN", "FAULT")
CAUSES = ("NONE", "NOT_IDLE", "CAL_RANGE", "LEVEL_RANGE", "ADAPT_TIMEOUT", "BIAS_TIMEOUT",
          "CAL_TIMEOUT")
CAL, CAL_CHECK, ADAPT, RUN, FAULT = 3, 4, 5, 6, 7

# Register map (rtl/rx_regs.sv; the datasheet's Registers section)
CTRL, STATUS, PHASE, CODES = 0x00, 0x04, 0x08, 0x0C
TRIM = (0x10, 0x14, 0x18, 0x1C)
CALCFG, ADAPTCFG, T_BIAS, T_IDLE, T_CAL, T_ADAPT = 0x20, 0x24, 0x28, 0x2C, 0x30, 0x34
CHECKED, ERRORS, LEVELS, FULL_SCALE, TRACK = 0x38, 0x3C, 0x40, 0x44, 0x48
UNMAPPED = 0x4C
ENABLE, RESTART, RESEED, CODE_OVR, TRIM_OVR = 1, 2, 4, 8, 16

# the imported modules' objects live as long as the simulator: kept out of the collector's passes
gc.freeze()


KNOWN = frozenset("01")


def known(handle, name, word):
    """A signal's value as an integer; raises if any bit is X or Z."""
    # read the simulator's bit string itself: a LogicArray and its is_resolvable (an object a
    # bit) cost 0.1 ms a word over the eight signals read every word
    text = handle._handle.get_signal_val_binstr()
    if not KNOWN.issuperset(text):
        raise RuntimeError(f"{name} is unknown ({text}) at word {word}")
    return int(text, 2)


def config():
    return json.loads(Path(os.environ["LANE_LOOP_CONFIG"]).read_text())


class Loop:
    """The bench around rx_top: clocks in the tb, the lane model fed a word at a time, APB."""

    def __init__(self, dut, cfg, offset_add_v=None, l3_scale=1.0, source=None):
        self.dut = dut
        self.clk = dut.clk_w
        self.cfg = cfg
        self.out = Path(cfg["out"])
        self.cpu_start = time.process_time()
        self.params = lane_model.load(cfg["params"])
        self.lane = lane_model.Lane(self.params, seed=cfg.get("seed", 1),
                                    offset_add_v=offset_add_v, l3_scale=l3_scale)
        self.source = source or lane_model.Source("idle")
        self.n = 0                 # symbols sent
        self.words = 0             # word clocks since reset release
        self.trace = []
        self.checks = []
        self.figures = {}
        self.inject = {}           # word clock -> slot whose decision is made wrong
        self.on_state = {}         # state -> callback, once
        self.on_word = None        # callback every word clock
        self.injected = 0
        self.state = 0
        self.handles = {}
        self.feeding = False       # the lane model feeds the logic (from the end of reset)
        self.pending = False       # the word of the last edge is still to be made

    # ------------------------------------------------------------- signals
    def get(self, name):
        return known(self.handle(name), name, self.words)

    def handle(self, name):
        h = self.handles.get(name)
        if h is None:
            h = self.handles[name] = getattr(self.dut, name)
        return h

    def codes(self):
        t = self.get("trim")
        return dict(phase=self.get("phase"), hi=self.get("code_hi"), lo=self.get("code_lo"),
                    mid=self.get("code_mid"), roam=self.get("code_roam"), zero=self.get("zero"),
                    trims=[(t >> (6 * i)) & 0x3F for i in range(13)])

    def switch_model(self, params):
        """The lane model at another temperature: pulse, static curve, DACs, trim step and noise
        change; the die's offsets, the symbol stream, the noise draws and the logic go on."""
        lane = lane_model.Lane(params, l3_scale=self.lane.l3_scale, dc_v=self.lane.dc_v)
        lane.offset = self.lane.offset
        lane.rng = self.lane.rng
        lane.history = self.lane.history
        lane.n = self.lane.n
        self.params = params
        self.lane = lane

    def seq(self, name):
        h = self.handles.get(("seq", name))
        if h is None:
            h = self.handles[("seq", name)] = getattr(self.dut.u_top.u_seq, name)
        return known(h, name, self.words)

    # ------------------------------------------------------------- bring-up
    async def reset(self, words=8):
        d = self.dut
        d.rst_n.value = 0
        d.bias_ok.value = 1
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        d.paddr.value = 0
        d.pwdata.value = 0
        d.next_word.value = 0
        for _ in range(words):
            await self.edge()
        d.rst_n.value = 1
        self.feeding = True

    async def edge(self):
        """The next falling clk_w edge; every wait of the bench goes through here."""
        # make the last edge's word only now, when the test's own actions at that edge are done:
        # the order of the feeder task this replaces, with one wake-up a word instead of two
        if self.pending:
            self.feed()
        await FallingEdge(self.clk)
        self.pending = self.feeding

    def feed(self):
        """The lane model's decisions of the next word, from the codes at this edge."""
        self.words += 1
        self.state = self.seq("state")
        hook = self.on_state.pop(self.state, None)
        if hook:
            hook(self)
        if self.on_word:
            self.on_word(self)
        c = self.codes()
        levels = self.source.levels(self.n, 8)
        ahead = self.source.levels(self.n + 8, 4)
        masks = self.lane.word(levels, c, ahead)
        if self.words in self.inject and levels[self.inject[self.words]] is not None:
            # a symbol error: the level two away from the one sent
            slot = self.inject[self.words]
            masks[slot] = (masks[slot] & 8) | prbs.THERM_OF_LEVEL[(levels[slot] + 2) % 4]
            self.injected += 1
        self.n += 8
        v = 0
        for s, m in enumerate(masks):
            v |= m << (4 * s)
        # taken by the bench at the next rising clk_w edge, half a word later
        self.handle("next_word").value = Immediate(v)
        self.trace.append((self.words, self.state, c["roam"], c["hi"], c["lo"], c["mid"],
                           c["zero"], c["phase"], self.get("rx_valid")))

    async def write(self, addr, data):
        d = self.dut
        await self.edge()
        d.psel.value, d.penable.value, d.pwrite.value = 1, 0, 1
        d.paddr.value, d.pwdata.value = addr, data
        await self.edge()
        d.penable.value = 1
        await self.edge()
        err = int(d.pslverr.value)
        d.psel.value, d.penable.value, d.pwrite.value = 0, 0, 0
        return err

    async def read(self, addr):
        return (await self.read_full(addr))[0]

    async def read_full(self, addr):
        """(prdata, pslverr) of an APB read."""
        d = self.dut
        await self.edge()
        d.psel.value, d.penable.value, d.pwrite.value = 1, 0, 0
        d.paddr.value = addr
        await self.edge()
        d.penable.value = 1
        await self.edge()
        if not d.prdata.value.is_resolvable:
            raise RuntimeError(f"prdata unknown reading {addr:#04x}")
        v, err = int(d.prdata.value), int(d.pslverr.value)
        d.psel.value, d.penable.value = 0, 0
        return v, err

    async def words_pass(self, n):
        for _ in range(n):
            await self.edge()

    async def wait_state(self, states, limit):
        """Wait for one of `states`; the state, or None after `limit` word clocks."""
        for _ in range(limit):
            await self.edge()
            s = self.seq("state")
            if s in states:
                return s
        return None

    async def bring_up(self, phase, votes=16, limit=20000, before_enable=()):
        """PHASE and settings through APB, then enable; the end state (RUN or FAULT) and word clocks."""
        await self.write(PHASE, phase)
        for _ in range(40):
            if not (await self.read(STATUS)) & (1 << 10):
                break
        await self.write(CALCFG, (22 << 24) | (13 << 16) | (4 << 8) | votes)
        if "adapt" in self.cfg:
            await self.write(ADAPTCFG, self.cfg["adapt"])
        for addr, data in before_enable:
            await self.write(addr, data)
        w0 = self.words
        await self.write(CTRL, ENABLE)
        end = await self.wait_state((RUN, FAULT), limit)
        return end, self.words - w0

    async def read_codes(self):
        codes = await self.read(CODES)
        trims = []
        for r in TRIM:
            w = await self.read(r)
            trims += [(w >> (8 * j)) & 0x3F for j in range(4)]
        return dict(hi=codes & 0x1F, lo=(codes >> 8) & 0x1F, mid=(codes >> 16) & 0x1F,
                    roam=(codes >> 24) & 0x3F), trims[:13]

    # ------------------------------------------------------------- results
    def check(self, name, ok, detail=""):
        self.checks.append(dict(name=name, ok=bool(ok), detail=str(detail)))
        self.dut._log.info(f"check {name}: {'pass' if ok else 'FAIL'} {detail}")

    def finish(self, name, folder=None):
        folder = Path(folder or self.out / name)
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "trace.csv", "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["word", "state", "roam", "hi", "lo", "mid", "zero", "phase", "rx_valid"])
            w.writerows(self.trace)
        res = dict(scenario=name, checks=self.checks, figures=self.figures, completed=True,
                   trace=str(folder / "trace.csv"), cpu_s=round(time.process_time() - self.cpu_start, 2))
        (folder / "result.json").write_text(json.dumps(res, indent=1) + "\n")


REGISTERS = (CTRL, STATUS, PHASE, CODES, *TRIM, CALCFG, ADAPTCFG, T_BIAS, T_IDLE, T_CAL, T_ADAPT,
             CHECKED, ERRORS, LEVELS, FULL_SCALE, TRACK)


def trim_value(code):
    return -(code & 0x1F) if code & 0x20 else (code & 0x1F)


def true_thresholds(loop):
    """Ideal thresholds (V) of the model at the loop's PHASE: midpoints of the four fitted levels
    (main cursor through the AFE, ISI left out)."""
    post, _ = loop.lane.cursors(loop.codes()["phase"])
    lv = [float(loop.lane.afe(loop.lane.l3_scale * post[0] * a)) for a in lane_model.LEVEL_VALUE]
    return dict(hi=(lv[2] + lv[3]) / 2, mid=(lv[1] + lv[2]) / 2, lo=-(lv[0] + lv[1]) / 2,
                levels=lv)


async def status(loop):
    s = await loop.read(STATUS)
    return dict(state=s & 7, cause=(s >> 4) & 7, rx_valid=(s >> 8) & 1, seeded=(s >> 9) & 1,
                phase_busy=(s >> 10) & 1, clamped=(s >> 11) & 1, trim_valid=(s >> 12) & 1,
                retries=(s >> 16) & 0xF)


async def run_stretch(loop, words):
    """Counters before and after `words` word clocks."""
    c0, e0 = await loop.read(CHECKED), await loop.read(ERRORS)
    await loop.words_pass(words)
    c1, e1 = await loop.read(CHECKED), await loop.read(ERRORS)
    return c1 - c0, e1 - e0


# ============================================================= train (bench/train.py)

@cocotb.test()
async def train(dut):
    cfg = config()
    loop = Loop(dut, cfg, source=lane_model.Source("idle"))
    # idle through IDLE_CHECK and CAL, PRBS7Q from ADAPT on
    loop.on_state[ADAPT] = lambda lp: lp.source.switch(lp.n, "prbs")
    await loop.reset()
    end, words = await loop.bring_up(cfg["phase"], cfg.get("votes", 16))
    st = await status(loop)
    codes, trims = await loop.read_codes()
    lv = await loop.read(LEVELS)
    loop.figures.update(state=STATES[st["state"]], cause=st["cause"], codes=codes, trims=trims,
                        levels=[(lv >> (8 * k)) & 0x3F for k in range(4)],
                        word_clocks=words if end is not None else -1, track_words=0, valid_low_words=0)
    if cfg.get("track_params") and st["state"] == RUN and st["cause"] == 0:
        # the corner's temperature: the logic tracks in RUN
        loop.figures.update(codes_25=codes, trims_25=trims)
        e0 = await loop.read(ERRORS)
        w0 = len(loop.trace)
        loop.switch_model(lane_model.load(cfg["track_params"]))
        await loop.words_pass(int(cfg["track_words"]))
        rows = loop.trace[w0:]
        st = await status(loop)
        codes, trims = await loop.read_codes()
        lv = await loop.read(LEVELS)
        e1 = await loop.read(ERRORS)
        loop.figures.update(state=STATES[st["state"]], cause=st["cause"], codes=codes, trims=trims,
                            levels=[(lv >> (8 * k)) & 0x3F for k in range(4)], track_words=len(rows),
                            valid_low_words=sum(1 for r in rows if not r[8]), track_errors=e1 - e0)
    loop.finish("train", loop.out)


# ============================================================= scenarios (bench/rtl_bench.py)

OUTPUTS = ("prdata", "pready", "pslverr", "phase", "trim", "code_hi", "code_lo", "code_mid",
           "code_roam", "zero", "rx_word", "rx_valid")
RESET_CODES = dict(hi=20, lo=20, mid=16)


def prbs_from_adapt(loop):
    """Idle input through IDLE_CHECK and CAL, PRBS7Q from ADAPT on (the far end starts after CAL)."""
    loop.on_state[ADAPT] = lambda lp: lp.source.switch(lp.n, "prbs")


async def typical_run(dut, name, offset_add_v=None, words_in_run=200):
    cfg = config()
    loop = Loop(dut, cfg, offset_add_v=offset_add_v)
    prbs_from_adapt(loop)
    await loop.reset()
    end, words = await loop.bring_up(cfg["phase"], cfg.get("votes", 16))
    st = await status(loop)
    loop.check("reaches RUN", end == RUN and st["state"] == RUN,
               f"state {STATES[st['state']]}, cause {CAUSES[st['cause']]}, {words} word clocks")
    loop.check("cause 0", st["cause"] == 0, CAUSES[st["cause"]])
    loop.figures["word_clocks"] = words
    return loop, st


@cocotb.test()
async def reset_known(dut):
    """Icarus four-state: no output unknown (X/Z) from the end of an 8-word reset on."""
    # from power-up, so first in its simulator: the first scenario defined in this file
    if get_sim_time() != 0:
        raise RuntimeError("reset_known must start at power-up: it ran after another scenario")
    loop = Loop(dut, config())
    await loop.reset(words=8)
    bad = [n for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]
    loop.check("outputs known at the end of reset", not bad, str(bad))
    later = set()
    for _ in range(100):
        await loop.edge()
        later |= {n for n in OUTPUTS if not getattr(dut, n).value.is_resolvable}
    loop.check("outputs known for 100 words after reset", not later, str(sorted(later)))
    unknown = []
    for a in REGISTERS:
        try:
            await loop.read(a)
        except RuntimeError:
            unknown.append(a)
    loop.check("every register reads known", not unknown, str(unknown))
    loop.finish("reset_known")


@cocotb.test()
async def bringup(dut):
    """Typical model: RUN with cause 0, trims at the offsets, thresholds at the level midpoints."""
    loop, st = await typical_run(dut, "bringup")
    codes, trims = await loop.read_codes()
    step = loop.lane.trim_step
    off = loop.lane.offset
    err = [abs(trim_value(t) * step[i] - off[i]) / step[i] for i, t in enumerate(trims)]
    loop.check("trims within 1.5 steps of each offset", max(err) <= 1.5,
               f"worst {max(err):.2f} steps, trims {[trim_value(t) for t in trims]}")
    ideal = true_thresholds(loop)
    dac = loop.lane.dac
    got = dict(hi=dac["hi"][codes["hi"]], lo=dac["lo"][codes["lo"]], mid=dac["mid"][codes["mid"]])
    for k in ("hi", "mid", "lo"):
        loop.check(f"{k} threshold within 12 mV of the level midpoint",
                   abs(got[k] - ideal[k]) <= 0.012,
                   f"{got[k] * 1e3:.1f} mV against {ideal[k] * 1e3:.1f} mV")
    phase = loop.get("phase")
    loop.check("PHASE port at the written value", phase == loop.cfg["phase"], f"port {phase}")
    loop.check("no threshold clamped", st["clamped"] == 0)
    checked, errors = await run_stretch(loop, 200)
    loop.check("checker counts in RUN", checked > 0, f"{checked} symbols")
    loop.check("no symbol errors in RUN", errors == 0, f"{errors} errors")
    loop.figures.update(codes=codes, trims=trims, checked=checked, errors=errors)
    loop.finish("bringup")


@cocotb.test()
async def cal_range(dut):
    """Slicer 5 with +100 mV of offset, beyond the trim range: FAULT CAL_RANGE."""
    add = [0.0] * 13
    add[5] = 0.100
    loop = Loop(dut, config(), offset_add_v=add)
    prbs_from_adapt(loop)
    await loop.reset()
    end, words = await loop.bring_up(loop.cfg["phase"])
    st = await status(loop)
    fs = await loop.read(FULL_SCALE)
    loop.check("ends in FAULT", end == FAULT, STATES[st["state"]])
    loop.check("cause CAL_RANGE", st["cause"] == 2, CAUSES[st["cause"]])
    loop.check("full scale flags slicer 5 alone", fs == 1 << 5, f"{fs:#06x}")
    loop.finish("cal_range")


@cocotb.test()
async def data_in_cal(dut):
    """The far end starts during CAL and goes on: trims discarded, FAULT NOT_IDLE at the idle time-out."""
    loop = Loop(dut, config())
    loop.on_state[CAL] = lambda lp: lp.source.switch(lp.n, "prbs")
    await loop.reset()
    end, words = await loop.bring_up(loop.cfg["phase"], before_enable=[(T_IDLE, 512)])
    st = await status(loop)
    _, trims = await loop.read_codes()
    states = {row[1] for row in loop.trace}
    loop.check("ends in FAULT NOT_IDLE", end == FAULT and st["cause"] == 1,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}")
    loop.check("no trim in use", all(t == 0 for t in trims) and not st["trim_valid"], str(trims))
    loop.check("one CAL retry counted", st["retries"] == 1, f"retries {st['retries']}")
    loop.check("never in ADAPT or RUN", ADAPT not in states and RUN not in states, str(sorted(states)))
    loop.finish("data_in_cal")


@cocotb.test()
async def live_in_every_cal(dut):
    """A far end that sends during every CAL and is quiet at each idle check: FAULT NOT_IDLE
    after 4 retries (DR-29)."""
    loop = Loop(dut, config())

    def follow(lp):
        live = lp.state in (CAL, CAL_CHECK)
        kind = lp.source.schedule[-1][1]
        if live and kind != "prbs":
            lp.source.switch(lp.n, "prbs")
        elif not live and kind != "idle":
            lp.source.switch(lp.n, "idle")
    loop.on_word = follow
    await loop.reset()
    end, words = await loop.bring_up(loop.cfg["phase"])
    st = await status(loop)
    _, trims = await loop.read_codes()
    loop.check("ends in FAULT NOT_IDLE", end == FAULT and st["cause"] == 1,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}")
    loop.check("retries at the set number (4)", st["retries"] == 4, f"retries {st['retries']}")
    loop.check("no trim in use", all(t == 0 for t in trims), str(trims))
    loop.finish("live_in_every_cal")


@cocotb.test()
async def parked_l2(dut):
    """A far end parked on L2 (92 mV at DC on the stand-in): no RUN, FAULT NOT_IDLE, no trims."""
    loop = Loop(dut, config(), source=lane_model.Source("park", 2))
    await loop.reset()
    end, words = await loop.bring_up(loop.cfg["phase"])
    st = await status(loop)
    _, trims = await loop.read_codes()
    states = {row[1] for row in loop.trace}
    loop.check("ends in FAULT NOT_IDLE", end == FAULT and st["cause"] == 1,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}, retries {st['retries']}")
    loop.check("no trim in use", all(t == 0 for t in trims), str(trims))
    loop.check("never in ADAPT or RUN", ADAPT not in states and RUN not in states, str(sorted(states)))
    loop.finish("parked_l2")


@cocotb.test()
async def parked_l2_window(dut):
    """L2 parked at 0.8 of the lane's scale (about 74 mV, inside the idle window): the checks after CAL
    discard the trims, FAULT NOT_IDLE after the retries (second review, case 1)."""
    loop = Loop(dut, config(), l3_scale=0.8, source=lane_model.Source("park", 2))
    await loop.reset()
    end, words = await loop.bring_up(loop.cfg["phase"])
    st = await status(loop)
    _, trims = await loop.read_codes()
    states = {row[1] for row in loop.trace}
    loop.check("passes the first idle check (inside the window)", CAL in states, str(sorted(states)))
    loop.check("ends in FAULT NOT_IDLE", end == FAULT and st["cause"] == 1,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}, retries {st['retries']}")
    loop.check("no trim in use", all(t == 0 for t in trims), str(trims))
    loop.check("never in ADAPT or RUN", ADAPT not in states and RUN not in states, str(sorted(states)))
    loop.finish("parked_l2_window")


def scale_for_l3(cfg, l3_v):
    """l3_scale that puts the L3 pattern median at l3_v at the run's PHASE (AFE included)."""
    lane = lane_model.Lane(lane_model.load(cfg["params"]))
    scale = 1.0
    for _ in range(4):
        lane.l3_scale = scale
        median = float(np.median(lane.pattern_levels(cfg["phase"])[3]))
        scale *= l3_v / median
    return scale


@cocotb.test()
async def level_range(dut):
    """L3 at 360 mV, beyond the roaming DAC's 315 mV: FAULT LEVEL_RANGE, thresholds untouched (DR-5)."""
    cfg = config()
    loop = Loop(dut, cfg, l3_scale=scale_for_l3(cfg, 0.360))
    prbs_from_adapt(loop)
    await loop.reset()
    end, words = await loop.bring_up(loop.cfg["phase"])
    st = await status(loop)
    codes, _ = await loop.read_codes()
    loop.check("ends in FAULT LEVEL_RANGE", end == FAULT and st["cause"] == 3,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}")
    loop.check("thresholds untouched", all(codes[k] == v for k, v in RESET_CODES.items()), str(codes))
    loop.check("walk pinned at a DAC end", codes["roam"] in (0, 63), f"roam {codes['roam']}")
    loop.finish("level_range")


@cocotb.test()
async def level_edge(dut):
    """L3 at 320 mV, just beyond the roaming DAC: either FAULT LEVEL_RANGE, or RUN with every
    threshold within 12 mV of its level midpoint (never a wrong threshold without a fault, DR-5)."""
    cfg = config()
    loop = Loop(dut, cfg, l3_scale=scale_for_l3(cfg, 0.320))
    prbs_from_adapt(loop)
    await loop.reset()
    end, words = await loop.bring_up(loop.cfg["phase"])
    st = await status(loop)
    codes, _ = await loop.read_codes()
    ideal = true_thresholds(loop)
    dac = loop.lane.dac
    got = dict(hi=dac["hi"][codes["hi"]], lo=dac["lo"][codes["lo"]], mid=dac["mid"][codes["mid"]])
    worst = max(abs(got[k] - ideal[k]) for k in got)
    fault = end == FAULT and st["cause"] == 3
    loop.check("FAULT LEVEL_RANGE, or RUN with thresholds within 12 mV",
               fault or (end == RUN and worst <= 0.012),
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}, worst threshold error {worst * 1e3:.1f} mV")
    loop.finish("level_edge")


async def run_shifted(dut, dc_v):
    """Bring-up with PRBS7Q shifted by dc_v at the slicers from ADAPT on; the loop, its end
    state, word clocks, STATUS and codes."""
    loop = Loop(dut, config())

    def start_data(lp):
        lp.source.switch(lp.n, "prbs")
        lp.lane.dc_v = dc_v
    loop.on_state[ADAPT] = start_data
    await loop.reset()
    end, words = await loop.bring_up(loop.cfg["phase"])
    st = await status(loop)
    codes, _ = await loop.read_codes()
    return loop, end, words, st, codes


@cocotb.test()
async def threshold_clamp(dut):
    """Data 70 mV above centre from ADAPT on: the middle threshold (about 70 mV) is beyond the
    middle DAC's 62 mV, clamped to code 31 with STATUS.CLAMPED set; the other two convert unclamped."""
    loop, end, words, st, codes = await run_shifted(dut, 0.070)
    loop.check("reaches RUN", end == RUN, f"{STATES[st['state']]}, {CAUSES[st['cause']]}")
    loop.check("STATUS.CLAMPED set", st["clamped"] == 1)
    loop.check("middle threshold at the DAC's end", codes["mid"] == 31, str(codes))
    loop.check("outer thresholds inside their range", 0 < codes["hi"] < 31 and 0 < codes["lo"] < 31,
               str(codes))
    loop.finish("threshold_clamp")


async def shifted_data(dut, name, dc_v, mid_end):
    """PRBS7Q shifted by dc_v at the slicers from ADAPT on: RUN, the middle threshold clamped at
    mid_end with STATUS.CLAMPED set, the outer ones within 12 mV of the shifted level midpoints."""
    loop, end, words, st, codes = await run_shifted(dut, dc_v)
    ideal = true_thresholds(loop)
    dac = loop.lane.dac
    got = dict(hi=dac["hi"][codes["hi"]], lo=dac["lo"][codes["lo"]])
    want = dict(hi=ideal["hi"] + dc_v, lo=ideal["lo"] - dc_v)
    loop.check("reaches RUN", end == RUN, f"{STATES[st['state']]}, {CAUSES[st['cause']]}, {words} word clocks")
    loop.check("STATUS.CLAMPED set", st["clamped"] == 1)
    loop.check("middle threshold at the DAC's end", codes["mid"] == mid_end, str(codes))
    for k in ("hi", "lo"):
        loop.check(f"{k} threshold within 12 mV of the shifted level midpoint",
                   abs(got[k] - want[k]) <= 0.012,
                   f"{got[k] * 1e3:.1f} mV against {want[k] * 1e3:.1f} mV")
    loop.figures["word_clocks"] = words
    loop.finish(name)


@cocotb.test()
async def shift_up_80(dut):
    """Data 80 mV above centre from ADAPT on: L0's pattern levels all lie above the reset lower
    threshold (-162 mV), yet adaptation finds the levels; middle threshold clamped at code 31."""
    await shifted_data(dut, "shift_up_80", 0.080, 31)


@cocotb.test()
async def shift_down_80(dut):
    """Data 80 mV below centre from ADAPT on: the mirror case; middle threshold clamped at code 0."""
    await shifted_data(dut, "shift_down_80", -0.080, 0)


@cocotb.test()
async def weak_signal(dut):
    """A far end at a tenth of the lane's scale (L3 about 21 mV, levels 14 mV apart, no usable eye)
    from ADAPT on: levels closer than 60 mV are no signal, so no RUN; FAULT ADAPT_TIMEOUT at the
    default time-out."""
    loop = Loop(dut, config())

    def start_data(lp):
        lp.source.switch(lp.n, "prbs")
        lp.lane.l3_scale = 0.1
    loop.on_state[ADAPT] = start_data
    await loop.reset()
    end, words = await loop.bring_up(loop.cfg["phase"], limit=20000)
    st = await status(loop)
    states = {row[1] for row in loop.trace}
    loop.check("ends in FAULT ADAPT_TIMEOUT", end == FAULT and st["cause"] == 4,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}, {words} word clocks")
    loop.check("never in RUN", RUN not in states, str(sorted(states)))
    loop.finish("weak_signal")


@cocotb.test()
async def adapt_timeout(dut):
    """The far end stops when ADAPT starts: FAULT ADAPT_TIMEOUT after the programmed 1024 word clocks."""
    loop = Loop(dut, config())
    loop.on_state[ADAPT] = lambda lp: lp.source.switch(lp.n, "idle")
    await loop.reset()
    end, words = await loop.bring_up(loop.cfg["phase"], before_enable=[(T_ADAPT, 1024)])
    st = await status(loop)
    in_adapt = sum(1 for row in loop.trace if row[1] == ADAPT)
    loop.check("ends in FAULT ADAPT_TIMEOUT", end == FAULT and st["cause"] == 4,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}")
    loop.check("time-out after 1024 word clocks", 1020 <= in_adapt <= 1028, f"{in_adapt} in ADAPT")
    loop.finish("adapt_timeout")


@cocotb.test()
async def common_offset(dut):
    """35 mV of offset common to all 13 slicers (an AFE offset): RUN, trims about their median (DR-29)."""
    loop, st = await typical_run(dut, "common_offset", offset_add_v=[0.035] * 13)
    _, trims = await loop.read_codes()
    vals = sorted(trim_value(t) for t in trims)
    median = vals[6]
    loop.check("median trim near 35 mV", abs(median * loop.lane.trim_step[0] - 0.035) < 0.006,
               f"median {median} steps")
    checked, errors = await run_stretch(loop, 200)
    loop.check("no symbol errors in RUN", checked > 0 and errors == 0,
               f"{checked} checked, {errors} errors")
    loop.finish("common_offset")


@cocotb.test()
async def phase_write(dut):
    """PHASE moved by 2 codes in RUN (50 ps, inside the tt lane's eye): one code a word, rx_valid
    low until the pipeline drains, checker re-seeded (second review, case 2)."""
    loop, st = await typical_run(dut, "phase_write")
    await loop.words_pass(100)
    c0, e0 = await loop.read(CHECKED), await loop.read(ERRORS)
    w0 = len(loop.trace)
    move = -2 if loop.cfg["phase"] >= 2 else 2
    target = loop.cfg["phase"] + move
    await loop.write(PHASE, target)
    seeded_low = False
    for _ in range(40):
        await loop.edge()
        seeded_low |= not int(dut.u_top.seeded.value)
    rows = loop.trace[w0:]
    phases = [r[7] for r in rows]
    steps = [b - a for a, b in zip(phases, phases[1:]) if b != a]
    loop.check("PHASE port steps one code a word", steps == [move // abs(move)] * abs(move) and phases[-1] == target,
               f"{phases[:12]}")
    first_step = next((i for i, p in enumerate(phases) if p != phases[0]), None)
    last_step = next((i for i, p in enumerate(phases) if p == target), None)
    valid_back = next((i for i, r in enumerate(rows) if last_step is not None and i > last_step and r[8]),
                      None)
    loop.check("rx_valid low from the first step", first_step is not None and
               all(not r[8] for r in rows[first_step:last_step + 1]),
               f"steps at words {first_step}..{last_step}")
    loop.check("rx_valid low until 5 words after the last step",
               valid_back is not None and valid_back - last_step >= 5,
               f"last step {last_step}, valid again {valid_back}")
    loop.check("checker re-seeded", seeded_low and int(dut.u_top.seeded.value) == 1)
    c1, e1 = await loop.read(CHECKED), await loop.read(ERRORS)
    checked, errors = await run_stretch(loop, 200)
    loop.check("no symbol errors across the change", e1 == e0 and errors == 0,
               f"{e1 - e0} during, {errors} after")
    loop.check("checking goes on at the new PHASE", checked > 0, f"{checked}")
    loop.finish("phase_write")


@cocotb.test()
async def slip_write(dut):
    """Slip 0 -> 3 in RUN: rx_valid low for two words, checker re-seeded, no errors."""
    loop, st = await typical_run(dut, "slip_write")
    await loop.words_pass(50)
    e0 = await loop.read(ERRORS)
    w0 = len(loop.trace)
    await loop.write(CTRL, ENABLE | (3 << 8))
    await loop.words_pass(20)
    valid = [r[8] for r in loop.trace[w0:]]
    low = len(valid) - sum(valid)
    loop.check("rx_valid low for two words", low == 2, f"{low} words low")
    e1 = await loop.read(ERRORS)
    checked, errors = await run_stretch(loop, 200)
    loop.check("no symbol errors across the slip", e1 == e0 and errors == 0 and checked > 0,
               f"{e1 - e0} during, {errors} after, {checked} checked")
    loop.finish("slip_write")


@cocotb.test()
async def injected_errors(dut):
    """Seven symbols made wrong in RUN: exactly seven errors counted."""
    loop, st = await typical_run(dut, "injected_errors")
    await loop.words_pass(50)
    e0 = await loop.read(ERRORS)
    base = loop.words + 5
    for i in range(7):
        loop.inject[base + 13 * i] = (3 * i) % 8
    await loop.words_pass(13 * 7 + 20)
    e1 = await loop.read(ERRORS)
    loop.check("errors counted exactly", e1 - e0 == loop.injected == 7,
               f"{e1 - e0} counted, {loop.injected} injected")
    loop.finish("injected_errors")


@cocotb.test()
async def restart_in_run(dut):
    """A restart in RUN with data flowing (DR-6): rx_valid drops, the idle check waits, no CAL,
    FAULT NOT_IDLE at the idle time-out."""
    loop, st = await typical_run(dut, "restart_in_run")
    await loop.write(T_IDLE, 512)
    w0 = len(loop.trace)
    await loop.write(CTRL, ENABLE | RESTART)
    end = await loop.wait_state((FAULT,), 2000)
    st = await status(loop)
    rows = loop.trace[w0 + 3:]
    loop.check("ends in FAULT NOT_IDLE", end == FAULT and st["cause"] == 1,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}")
    loop.check("no CAL after the restart", all(r[1] != CAL for r in rows))
    loop.check("rx_valid low after the restart", not any(r[8] for r in rows[2:]))
    loop.finish("restart_in_run")


@cocotb.test()
async def registers(dut):
    """Reset values, read-back, slave error on an unmapped address, code and trim override."""
    loop = Loop(dut, config())
    prbs_from_adapt(loop)
    await loop.reset()
    resets = {CTRL: 0, PHASE: 0, CALCFG: (22 << 24) | (13 << 16) | (4 << 8) | 16,
              ADAPTCFG: (5 << 8) | 48, T_BIAS: 256, T_IDLE: 2048, T_CAL: 1024, T_ADAPT: 16384, CHECKED: 0, ERRORS: 0,
              TRACK: (3 << 16) | (16 << 8) | 1}
    fixed = {CODES: (32 << 24) | (16 << 16) | (20 << 8) | 20, TRIM[0]: 0, TRIM[1]: 0, TRIM[2]: 0,
             TRIM[3]: 0, LEVELS: 0, FULL_SCALE: 0, STATUS: 0}
    got = {a: await loop.read(a) for a in fixed}
    loop.check("read-only and in-use values at reset", got == fixed,
               " ".join(f"{a:#04x}={got[a]:#x}" for a in fixed if got[a] != fixed[a]))
    got = {a: await loop.read(a) for a in resets}
    loop.check("reset values", got == resets,
               " ".join(f"{a:#04x}={got[a]:#x}" for a in resets if got[a] != resets[a]))
    st = await status(loop)
    loop.check("reset state RESET, cause 0", st["state"] == 0 and st["cause"] == 0)
    pattern = {T_BIAS: 0x1234, T_IDLE: 0x0ABC, T_CAL: 0x0777, T_ADAPT: 0x4321, ADAPTCFG: (3 << 8) | 77,
               TRACK: (9 << 16) | (40 << 8)}
    for a, v in pattern.items():
        await loop.write(a, v)
    got = {a: await loop.read(a) for a in pattern}
    loop.check("read-back", got == pattern, str(got))
    await loop.write(ADAPTCFG, 3)
    v = await loop.read(ADAPTCFG)
    loop.check("adaptation steps below 16 and votes 0 read 16 and 1", v == (1 << 8) | 16, f"{v:#x}")
    await loop.write(TRACK, 1 | (5 << 8))
    v = await loop.read(TRACK)
    loop.check("tracking steps below 16 and persistence 0 read 16 and 1", v == (1 << 16) | (16 << 8) | 1,
               f"{v:#x}")
    _, err_r = await loop.read_full(UNMAPPED)
    err_w = await loop.write(UNMAPPED, 1)
    loop.check("slave error on an unmapped address", err_r == 1 and err_w == 1, f"{err_r} {err_w}")
    for a, v in resets.items():
        if a in pattern or a in (ADAPTCFG, TRACK):
            await loop.write(a, v)
    end, words = await loop.bring_up(loop.cfg["phase"])
    loop.check("reaches RUN", end == RUN)
    adapted, trims = await loop.read_codes()
    over = dict(hi=25, lo=9, mid=12, roam=30)
    await loop.write(CODES, (30 << 24) | (12 << 16) | (9 << 8) | 25)
    await loop.write(TRIM[0], 0x05_23_07_31)
    await loop.write(CTRL, ENABLE | CODE_OVR | TRIM_OVR)
    await loop.words_pass(2)
    ports = dict(hi=loop.get("code_hi"), lo=loop.get("code_lo"), mid=loop.get("code_mid"),
                 roam=loop.get("code_roam"))
    t = loop.get("trim")
    loop.check("code override reaches the ports", ports == over, str(ports))
    loop.check("trim override reaches the ports",
               [(t >> (6 * i)) & 63 for i in range(4)] == [0x31, 0x07, 0x23, 0x05],
               f"{t & 0xFFFFFF:#x}")
    rb, rt = await loop.read_codes()
    loop.check("override read back", rb == over and rt[:4] == [0x31, 0x07, 0x23, 0x05], f"{rb} {rt[:4]}")
    await loop.write(CTRL, ENABLE)
    await loop.words_pass(2)
    back, tback = await loop.read_codes()
    # the roaming code walks on in RUN (background adaptation): thresholds and trims compared
    loop.check("override released: adapted codes again",
               all(back[k] == adapted[k] for k in ("hi", "lo", "mid")) and tback == trims,
               f"{back} against {adapted}")
    loop.finish("registers")


@cocotb.test()
async def bias_timeout(dut):
    """Bias never ready: FAULT BIAS_TIMEOUT after the programmed time-out."""
    loop = Loop(dut, config())
    await loop.reset()
    dut.bias_ok.value = 0
    end, words = await loop.bring_up(loop.cfg["phase"], before_enable=[(T_BIAS, 100)], limit=400)
    st = await status(loop)
    in_wait = sum(1 for row in loop.trace if row[1] == 1)
    loop.check("ends in FAULT BIAS_TIMEOUT", end == FAULT and st["cause"] == 5, CAUSES[st["cause"]])
    loop.check("after 100 word clocks", 98 <= in_wait <= 102, f"{in_wait}")
    loop.finish("bias_timeout")


# ============================================================= tracking in RUN (DR-37, DR-44)

TRACK_RESET = (3 << 16) | (16 << 8) | 1
DRIFT = 0.05               # warm-up: the levels move 5 %
DRIFT_WORDS = 2000         # over this many words
TRACK_WORDS = 6000         # words in RUN from the drift's start to the end (five passes or so)
JUMP_WORDS = 9000          # words to wait for the fault after a level jump


def dac_step(loop, k):
    tr = loop.lane.dac[k]
    return abs(tr[-1] - tr[0]) / (len(tr) - 1)


def threshold_errors(loop, codes):
    """Each threshold at these codes less its level midpoint (V), at the model as it is now."""
    ideal = true_thresholds(loop)
    dac = loop.lane.dac
    return {k: float(dac[k][codes[k]] - ideal[k]) for k in ("hi", "mid", "lo")}


def check_follow(loop, codes):
    """Each threshold within one roaming code (the walk's step) plus its DAC's step of its
    level midpoint."""
    err = threshold_errors(loop, codes)
    for k, e in err.items():
        tol = dac_step(loop, "roam") + dac_step(loop, k)
        loop.check(f"{k} threshold follows its level midpoint", abs(e) <= tol,
                   f"{e * 1e3:+.1f} mV (limit {tol * 1e3:.1f} mV), code {codes[k]}")
    loop.figures["threshold_error_mv"] = {k: round(e * 1e3, 2) for k, e in err.items()}


def check_moved(loop, held, codes):
    """The outer thresholds moved and now lie nearer their midpoints than the held codes would:
    the follow check's limit alone also passes a threshold that stayed put."""
    before = threshold_errors(loop, held)
    after = threshold_errors(loop, codes)
    for k in ("hi", "lo"):
        loop.check(f"{k} threshold moved towards its midpoint",
                   codes[k] != held[k] and abs(after[k]) < abs(before[k]),
                   f"code {held[k]} -> {codes[k]}, {before[k] * 1e3:+.1f} -> {after[k] * 1e3:+.1f} mV")


def check_valid_held(loop, w0, what):
    rows = loop.trace[w0:]
    low = sum(1 for r in rows if not r[8])
    loop.check(f"rx_valid high {what}", rows and low == 0, f"{low} of {len(rows)} words low")


def ramp(start_word, words, scale):
    """on_word callback: l3_scale from 1 to `scale` over `words` word clocks from start_word."""
    def step(lp):
        x = min(1.0, max(0.0, (lp.words - start_word) / words))
        lp.lane.l3_scale = 1.0 + (scale - 1.0) * x
    return step


async def track_run(loop, change, what):
    """Counts read, `change` applied to the lane model, TRACK_WORDS of RUN, then status, codes
    and counts read back: still in RUN with cause 0, rx_valid high throughout. Returns the codes,
    the symbols checked and the errors over the run, and the trace index where it began."""
    c0, e0 = await loop.read(CHECKED), await loop.read(ERRORS)
    w0 = len(loop.trace)
    change()
    await loop.words_pass(TRACK_WORDS)
    st = await status(loop)
    codes, _ = await loop.read_codes()
    c1, e1 = await loop.read(CHECKED), await loop.read(ERRORS)
    loop.check("still in RUN, cause 0", st["state"] == RUN and st["cause"] == 0,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}")
    check_valid_held(loop, w0, what)
    return codes, c1 - c0, e1 - e0, w0


async def drift_run(dut, name, track=True):
    """Bring-up, then the levels drift by DRIFT over DRIFT_WORDS in RUN while data flows."""
    loop, st = await typical_run(dut, name)
    if not track:
        await loop.write(TRACK, TRACK_RESET & ~1)
    codes0, _ = await loop.read_codes()
    loop.figures["threshold_error_before_mv"] = {k: round(e * 1e3, 2)
                                                 for k, e in threshold_errors(loop, codes0).items()}

    def drift():
        loop.figures["drift_start_word"] = loop.words
        loop.on_word = ramp(loop.words, DRIFT_WORDS, 1.0 + DRIFT)
    codes, checked, errors, w0 = await track_run(loop, drift, "through the drift")
    loop.figures.update(codes_before=codes0, codes_after=codes, checked=checked, errors=errors,
                        words=len(loop.trace) - w0)
    return loop, codes0, codes, checked, errors


@cocotb.test()
async def warm_up_drift(dut):
    """Warm-up in RUN: the levels grow 5 % over 2000 words while PRBS7Q flows; the thresholds
    follow their midpoints, rx_valid stays high, no symbol error (DR-37)."""
    loop, codes0, codes, checked, errors = await drift_run(dut, "warm_up_drift")
    loop.check("no symbol errors through the drift", checked > 0 and errors == 0,
               f"{checked} checked, {errors} errors")
    check_follow(loop, codes)
    check_moved(loop, codes0, codes)
    loop.finish("warm_up_drift")


@cocotb.test()
async def drift_untracked(dut):
    """TRACK.ENABLE cleared in RUN: the thresholds hold through the same drift; rx_valid high."""
    loop, codes0, codes, checked, errors = await drift_run(dut, "drift_untracked", track=False)
    loop.check("thresholds hold", all(codes[k] == codes0[k] for k in ("hi", "mid", "lo")),
               f"{codes0} -> {codes}")
    loop.finish("drift_untracked")


@cocotb.test()
async def cold_to_hot(dut):
    """ss lane model: trained at -40 C, then run at 105 C (the model switched in RUN, the stream
    and logic going on): the thresholds follow, rx_valid stays high, no symbol error."""
    base = config()
    cfg = dict(base, params=base["ss_cold"], phase=base["ss_phase"])
    loop = Loop(dut, cfg)
    prbs_from_adapt(loop)
    await loop.reset()
    end, words = await loop.bring_up(cfg["phase"])
    st = await status(loop)
    loop.check("reaches RUN at -40 C", end == RUN and st["cause"] == 0,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}, {words} word clocks")
    codes0, _ = await loop.read_codes()
    loop.figures["codes_cold"] = codes0
    loop.figures["threshold_error_cold_mv"] = {k: round(e * 1e3, 2)
                                               for k, e in threshold_errors(loop, codes0).items()}

    def heat():
        loop.switch_model(lane_model.load(cfg["ss_hot"]))
        loop.figures["threshold_error_hot_held_mv"] = {k: round(e * 1e3, 2)
                                                       for k, e in threshold_errors(loop, codes0).items()}
    codes, checked, errors, w0 = await track_run(loop, heat, "at 105 C")
    loop.check("no symbol errors at 105 C", checked > 0 and errors == 0, f"{checked} checked, {errors} errors")
    check_follow(loop, codes)
    check_moved(loop, codes0, codes)
    loop.figures.update(codes_hot=codes, words=len(loop.trace) - w0)
    loop.finish("cold_to_hot")


@cocotb.test()
async def level_jump_in_run(dut):
    """L3 jumps to 360 mV in RUN, beyond the roaming DAC: FAULT LEVEL_RANGE, thresholds as they
    were before the jump (DR-5)."""
    cfg = config()
    loop, st = await typical_run(dut, "level_jump_in_run")
    codes0, _ = await loop.read_codes()
    loop.lane.l3_scale = scale_for_l3(cfg, 0.360)
    end = await loop.wait_state((FAULT,), JUMP_WORDS)
    st = await status(loop)
    codes, _ = await loop.read_codes()
    loop.check("ends in FAULT LEVEL_RANGE", end == FAULT and st["cause"] == 3,
               f"{STATES[st['state']]}, {CAUSES[st['cause']]}")
    loop.check("thresholds untouched", all(codes[k] == codes0[k] for k in ("hi", "mid", "lo")),
               f"{codes0} -> {codes}")
    loop.finish("level_jump_in_run")
