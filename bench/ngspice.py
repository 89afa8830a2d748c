"""Run ngspice on SG13G2 decks and read back what they print."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

# The locked corners (the architecture, first paragraph).
CORNERS = {
    "tt": dict(process="tt", vdd=1.20, temp=25, res="typ", cap="typ", hbt="typ"),
    "ss_hot": dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs", hbt="wcs"),
    "ff_cold": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


class SimError(RuntimeError):
    """ngspice failed or a figure could not be measured."""


class NumericalStop(SimError):
    """ngspice ended an analysis early on its own numerics (time step too small)."""


# ngspice's lines when it ends an analysis early; the `resume` after one
# runs on from where it stopped, so a deck's later reads come from other times
NUMERICAL = ("timestep too small", "simulation aborted", "simulation(s) aborted")


def temps_in(log):
    """The temperatures of the analyses an ngspice log reports, in order."""
    return [float(t) for t in re.findall(r"Doing analysis at TEMP = ([-+\d.eE]+)", log)]


def dev_header(corner="tt", temp=None, seed=1, spec=None, title=None):
    """Model and corner lines for design-time runs (never used under signoff).
    `spec` gives a corner of its own (process, res, cap, hbt, vdd, temp) in
    place of a locked one."""
    c = spec or CORNERS[corner]
    p = c["process"]
    lines = [
        title or f"* design-time header, corner {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{p}",
        f".lib {MODELS}/cornerMOShv.lib mos_{p}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{p}",
        f".option seed={seed}",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def signoff_inputs():
    """The header and cell netlist that the sign-off tool hands a command bench."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(k)]
    if missing:
        raise SimError(f"{' and '.join(missing)} not set: this bench runs under "
                       "'signoff sim' or 'signoff run', which supply the models, corner and cells")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for f in (header, netlist):
        if not f.is_file():
            raise SimError(f"{f} does not exist")
    return header, netlist


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


def run_deck(deck, folder, name="run", progress=None):
    """Write `deck` to folder/name.sp, run ngspice in batch mode there and
    return {figure: value} for every 'name = number' line it printed.
    With `progress`, the control section first traces time, and
    progress(seconds) is called with the simulated time every few seconds.

    Raises NumericalStop when ngspice ended an analysis early, SimError on a
    non-zero exit, an ngspice error line, or a deck that printed nothing
    measurable."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI, root=ROOT))
        env["SPICE_USERINIT_DIR"] = str(folder)
    sp = folder / f"{name}.sp"
    if progress:
        # trace only prints each accepted point: the same steps and waveforms
        deck = deck.replace("\n.control\n", "\n.control\ntrace time\n", 1)
        # Name a terminal type: ngspice 45's trace crashes (signal 11) when TERM is unset or dumb, as under CI
        env["TERM"] = "xterm"
    sp.write_text(deck)
    log = folder / f"{name}.log"
    err = folder / f"{name}.err"
    # stdout and stderr apart: warnings on stderr would otherwise split printed figures
    with open(log, "w") as fh, open(err, "w") as fe:
        proc = subprocess.Popen(["ngspice", "-b", sp.name], cwd=folder, stdout=fh,
                                stderr=fe, env=env)
        try:
            if progress:
                follow_time(proc, log, progress)
            proc.wait()
        except BaseException:
            proc.kill()
            proc.wait()
            raise
    text = log.read_text(errors="replace")
    errtext = err.read_text(errors="replace")
    lines = (text + "\n" + errtext).splitlines()
    stops = [ln.strip() for ln in lines if any(k in ln.lower() for k in NUMERICAL)]
    errors = [ln for ln in lines
              if re.match(r"^\s*(Error|ERROR)\b", ln)
              or "Unknown model type" in ln or "failed" in ln.lower() and "meas" in ln.lower()]
    # the stop first: the measurements and reads after it fail because of it
    if stops:
        raise NumericalStop(f"ngspice ended an analysis early on {sp} (exit {proc.returncode}): "
                            + "; ".join((stops + errors)[:4]) + f"; see {log}")
    if proc.returncode != 0 or errors:
        raise SimError(f"ngspice failed on {sp} (exit {proc.returncode}): "
                       + "; ".join(errors[:5]) + f"; see {log}")
    figures = figures_of(text)
    if not figures:
        raise SimError(f"ngspice printed no figure for {sp}; see {log}")
    return figures


TRACED_TIME = re.compile(rb"^\s*time:\s*(" + NUMBER.encode() + rb")\S*\r?$", re.M)


def follow_time(proc, log, progress, every=5.0):
    """Call progress(seconds) with the last time that `trace time` wrote to
    the log, every `every` seconds until proc ends."""
    with open(log, "rb") as fh:
        rest = b""
        while True:
            try:
                proc.wait(every)
                return
            except subprocess.TimeoutExpired:
                pass
            # whole lines only: ngspice writes the log in blocks
            text = rest + fh.read()
            whole, _, rest = text.rpartition(b"\n")
            times = TRACED_TIME.findall(whole)
            if times:
                progress(float(times[-1]))


def figures_of(text):
    """Every `name = number` line of a log, the last of each name, names lowercased."""
    figures = {}
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    return figures


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file (x1 y1 x2 y2 ...) as numpy arrays:
    returns (time, [y1, y2, ...])."""
    import numpy as np
    path = Path(path)
    if not path.is_file() or not path.read_text(errors="replace").strip():
        raise SimError(f"{path}: missing or empty waveform file")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2:
        raise SimError(f"{path}: no waveform data")
    return data[:, 0], [data[:, i] for i in range(1, data.shape[1], 2)]
