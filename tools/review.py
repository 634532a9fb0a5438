# ---------------------------------------------------------------------------
# review.py   design-review decks at one corner
# ---------------------------------------------------------------------------
"""Run the design-review decks of benches/review at one corner.

Each deck is a plain ngspice deck like the specification benches: it uses
{vdd} and {vref} and instantiates the blocks by name. This runner puts the
kit's corner libraries, the corner's parameters and every block of
circuits/ in front of the deck, runs ngspice in its own folder under
build/review/CORNER/DECK and prints the figures that the deck echoes.

A deck fails when ngspice exits non-zero, when its log holds an error or a
failed measure, or when it prints no figure at all.

    python3 tools/review.py [--corner tt] [DECK ...]
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|no such vector|timestep too small", re.I)


# Crossings of the specification's ranges that the sign-off corners leave
# out, run once outside CI (make crossings).
CROSSINGS = [
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.08, "temp": 70,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vref": 0.54}},
    {"name": "ss_bcs", "process": "ss", "vdd": 1.08, "temp": 70,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vref": 0.54}},
    {"name": "ff_wcs", "process": "ff", "vdd": 1.32, "temp": 0,
     "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vref": 0.66}},
]


def corner_of(name):
    limits = tomllib.loads((ROOT / "signoff/orpfe.limits.toml").read_text())
    for corner in limits["corner"] + CROSSINGS:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"review: no corner {name} in the limits or the crossings")


def signoff_options():
    """The [spice] options of the sign-off configuration."""
    return tomllib.loads((ROOT / "signoff/orpfe.toml").read_text())["spice"]["options"]


def header(corner):
    proc = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    dio = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(proc, "tt")
    lines = [
        f"* review run at {corner['name']}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {KIT}/models/cornerMOSlv.lib mos_{proc}",
        f".lib {KIT}/models/cornerMOShv.lib mos_{proc}",
        f".lib {KIT}/models/cornerRES.lib res_{res}",
        f".lib {KIT}/models/cornerCAP.lib cap_{cap}",
        f".lib {KIT}/models/cornerHBT.lib hbt_{hbt}",
        f".lib {KIT}/models/cornerDIO.lib dio_{dio}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    blocks = sorted((ROOT / "circuits").glob("*.sp"))
    lines += [f".include {b}" for b in blocks]
    return "\n".join(lines) + "\n"


def write_init(folder):
    """ngspice start-up file: one thread, the kit's compiled models, the root."""
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {KIT}/osdi/{name}.osdi" for name in OSDI]
    init.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def environment(folder):
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def split_deck(deck):
    """Title line and body of a deck, without its .include lines of circuits,
    since header() puts every block in front."""
    lines = deck.read_text().splitlines(keepends=True)
    body = [l for l in lines[1:] if not l.lower().startswith(".include circuits/")]
    return lines[0], "".join(body)


def run(deck, corner):
    folder = ROOT / "build/review" / corner["name"] / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    title, body = split_deck(deck)
    (folder / "run.sp").write_text(title + header(corner) + body)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment(folder),
                          capture_output=True, text=True, timeout=1800)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    bad = [l for l in log.splitlines() if FAILURE.search(l)
           and not l.strip().startswith("*")]
    problems = []
    if proc.returncode != 0:
        problems.append(f"ngspice exit {proc.returncode}")
    if bad:
        problems.append(f"log: {bad[0].strip()}")
    if not figures:
        problems.append("no figure printed")
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("decks", nargs="*")
    args = parser.parse_args(argv)
    corner = corner_of(args.corner)
    decks = [ROOT / "benches/review" / f"{d}.sp" for d in args.decks] or \
        sorted((ROOT / "benches/review").glob("*.sp"))
    failed = 0
    for deck in decks:
        if not deck.exists():
            print(f"{deck.stem}: missing deck")
            failed += 1
            continue
        figures, problems = run(deck, corner)
        for name, value in figures.items():
            print(f"{deck.stem}.{name} = {value:.6g}")
        for p in problems:
            print(f"{deck.stem}: FAILED, {p}")
        failed += bool(problems)
    print(f"review at {args.corner}: {len(decks) - failed} of {len(decks)} decks ran")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
