"""One deck at one corner of the specification, or at one crossing, outside signoff."""

import argparse
import subprocess
import sys
from pathlib import Path

from .crossings import CROSSINGS, FIGURE, Crossing, header, simulation_failed

LEAF_CELLS = ["tcam_cell", "sl_driver", "replica", "step_pulse"]

CORNERS = [
    Crossing("tt", "tt", 1.80, 27, "nom"),
    Crossing("ss_cold", "ss", 1.62, -40, "high"),
    Crossing("ff_hot", "ff", 1.98, 85, "low"),
    Crossing("sf_hot", "sf", 1.98, 85, "low"),
    Crossing("fs_hot", "fs", 1.62, 85, "high"),
]
SPICEINIT = "set ng_nomodcheck\nset num_threads=1\nset ngbehavior=hsa\nset norefvalue\n"


def corner(name):
    for entry in CORNERS + CROSSINGS:
        if entry.name == name:
            return entry
    raise KeyError(f"no corner or crossing named {name}")


def deck(root, entry, source, slice_netlist):
    text = source.read_text().splitlines()
    lines = [text[0]] + header(entry)
    lines += [f".include {root}/spice/{cell}.spice" for cell in LEAF_CELLS]
    lines.append(f".include {slice_netlist}")
    lines += [line.replace("$ROOT", str(root)) for line in text[1:]]
    return "\n".join(lines) + "\n"


def run(root, source, entry, folder, slice_netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(root, entry, source, slice_netlist))
    with open(folder / "run.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if simulation.returncode != 0:
        raise RuntimeError(f"ngspice exited with {simulation.returncode} (see {folder / 'run.log'})")
    if simulation_failed(text):
        raise RuntimeError(f"ngspice reported an error (see {folder / 'run.log'})")
    return [line.strip() for line in text.splitlines() if FIGURE.match(line)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, required=True)
    parser.add_argument("--corner", default="tt", help="tt, ss_cold, ff_hot, sf_hot, fs_hot or a crossing's name")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--slice", type=Path, required=True, help="netlist of the sense slice")
    args = parser.parse_args(argv)
    root = Path.cwd().resolve()
    try:
        entry = corner(args.corner)
    except KeyError as error:
        parser.error(str(error))
    for path in (args.deck, args.slice):
        if not path.is_file():
            parser.error(f"no file at {path}")
    try:
        figures = run(root, args.deck.resolve(), entry, args.out.resolve(), args.slice.resolve())
    except RuntimeError as error:
        print(f"corner run: {error}", file=sys.stderr)
        return 1
    if not figures:
        print("corner run: the deck printed no figure", file=sys.stderr)
        return 1
    print(f"* {entry.name}: {entry.process}, {entry.vdd:g} V, {entry.temp:g} C, res and cap {entry.passives}")
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
