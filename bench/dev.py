"""Run one plain ngspice deck at one corner while designing, outside the
sign-off tool:

    python3 bench/dev.py bench/decks/ctle.sp [--corner tt] [--temp T] [--out DIR]

It puts the corner's model lines (bench/ngspice.py, dev_header) in front of
the deck, runs it in its own folder (default build/dev/DECK/CORNER) and prints
every 'name = number' figure. Cells are pulled in by the deck's own
`.include cells/NAME.sp` lines, found from the project's root.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench.ngspice import CORNERS, SimError, dev_header, run_deck  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=list(CORNERS))
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    deck = Path(a.deck)
    text = deck.read_text()
    title, body = text.split("\n", 1)
    out = Path(a.out or f"build/dev/{deck.stem}/{a.corner}" + (f"_{a.temp:g}C" if a.temp is not None else ""))
    try:
        figs = run_deck(title + "\n" + dev_header(a.corner, temp=a.temp) + body, out, name=deck.stem)
    except SimError as e:
        sys.exit(f"dev.py: {e}")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"(run folder {out})")


if __name__ == "__main__":
    main()
