"""The main job's progress: bench/follow.py beside a stand-in command, the
traced time of a running deck (bench/ngspice.py) and the lane's progress lines."""
import os
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# A stand-in for `signoff sim`: a bench log written over a second, then results and an exit status.
COMMAND = textwrap.dedent("""
    import sys, time
    from pathlib import Path
    log = Path(sys.argv[1])
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        for line in ["note: corner tt", "blocks: decks", "phase = 12", "lane: transient at 20 of 235 UI"]:
            stream.write(line + "\\n")
            stream.flush()
            time.sleep(0.4)
        stream.write("lane.py: error: no end of line")
    print("| Row | Limit |")
    print("SIGNOFF FAIL")
    sys.exit(int(sys.argv[2]))
""")


def follow(tmp_path, status, stale=None):
    log = tmp_path / "run" / "command.log"
    if stale:
        log.parent.mkdir(parents=True)
        log.write_text(stale)
        os.utime(log, (1e9, 1e9))
    command = [sys.executable, "-c", COMMAND, str(log), str(status)]
    return subprocess.run([sys.executable, str(ROOT / "bench" / "follow.py"), str(log), "--"] + command,
                          capture_output=True, text=True, env=dict(os.environ, HOME=str(tmp_path)))


def test_lines_then_results_and_status(tmp_path):
    r = follow(tmp_path, 1)
    lines = r.stdout.splitlines()
    assert r.returncode == 1
    shown = [line.split(None, 1)[1] for line in lines[:-2]]
    assert shown == ["note: corner tt", "blocks: decks", "lane: transient at 20 of 235 UI",
                     "lane.py: error: no end of line"]
    assert all(line[:6].strip().replace(":", "").isdigit() for line in lines[:-2])
    assert lines[-2:] == ["| Row | Limit |", "SIGNOFF FAIL"]


def test_passing_status_and_stale_log(tmp_path):
    r = follow(tmp_path, 0, stale="old: the last run's line\n")
    assert r.returncode == 0
    assert "old:" not in r.stdout
    assert "blocks: decks" in r.stdout


def test_traced_time(tmp_path):
    from bench.ngspice import follow_time
    log = tmp_path / "deck.log"
    log.write_text("")
    writer = textwrap.dedent("""
        import sys, time
        with open(sys.argv[1], "a") as stream:
            for t in ("0", "2e-13", "1.6e-08"):
                stream.write("\\x1b[H\\tExecution trace\\x1b[K\\n        time: %s\\x1b[K\\n" % t)
                stream.flush()
                time.sleep(0.3)
            stream.write("        time: 3.2")
            stream.flush()
            time.sleep(0.3)
    """)
    seen = []
    process = subprocess.Popen([sys.executable, "-c", writer, str(log)])
    follow_time(process, log, seen.append, every=0.05)
    assert seen and seen[-1] == 1.6e-08 and 3.2 not in seen
    assert seen == sorted(seen)


def test_lane_progress_every_20_ui(capsys):
    from bench.decks_lane import UI
    from bench.lane import transient_progress
    show = transient_progress(235 * UI)
    for ui in (3, 19.9, 20.5, 21, 45, 47, 61):
        show(ui * UI)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["lane: transient at 20 of 235 UI (16.4 ns)", "lane: transient at 45 of 235 UI (36.0 ns)",
                     "lane: transient at 61 of 235 UI (48.8 ns)"]


def test_traced_deck_prints_the_same(tmp_path):
    from bench.ngspice import run_deck
    deck = ("* rc\nV1 a 0 PULSE(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 10p 100n\n"
            "meas tran vb avg v(b) from=10n to=100n\nprint vb\n.endc\n.end\n")
    plain = run_deck(deck, tmp_path / "plain", name="rc")
    traced = run_deck(deck, tmp_path / "traced", name="rc", progress=lambda t: None)
    assert plain == traced and "vb" in plain
    assert "\ntrace time\n" in (tmp_path / "traced" / "rc.sp").read_text()
    assert "time:" in (tmp_path / "traced" / "rc.log").read_text()
