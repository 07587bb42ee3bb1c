"""The offset bench with SEN and the reference precharge from stand-ins, against the same bench on the product's
strobe path, without mismatch at the offset corners."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sapcam import trip_check
from sapcam.crossings import Crossing, header, simulation_failed

LEAF_CELLS = ["tcam_cell", "sl_driver", "replica", "step_pulse"]
FIGURE = re.compile(r"^\s*(vos_on_mv|vos_off_mv|vbs_min_v|vbs_max_v|stray_trainings)\s*=\s*([-+0-9.eE]+)\s*$")
FIGURES = ["vos_on_mv", "vos_off_mv", "vbs_min_v", "vbs_max_v", "stray_trainings"]

CORNERS = [
    Crossing("tt", "tt", 1.80, 27, "nom"),
    Crossing("ss_cold", "ss", 1.62, -40, "high"),
    Crossing("ff_hot", "ff", 1.98, 85, "low"),
]

BENCHES = {"stand_in": "benches/offset.sp", "product": "benches/offset_product.sp"}


def deck(root, corner, bench, slice_netlist, seed=None):
    source = (root / BENCHES[bench]).read_text().splitlines()
    lines = [source[0]] + header(corner)
    if seed is not None:
        lines = [".param MC_MM_SWITCH=1" if line == ".param MC_MM_SWITCH=0" else line for line in lines]
        lines.append(f".option seed={seed}")
    lines += [f".include {root}/spice/{cell}.spice" for cell in LEAF_CELLS]
    lines.append(f".include {slice_netlist}")
    lines += [line.replace("$ROOT", str(root)) for line in source[1:]]
    return "\n".join(lines) + "\n"


def figures_of(text):
    """The bench's printed figures; all five or none. A deck that prints its trip strobes (benches/offset.sp)
    has its trips found by sapcam.trip_check, as signoff's post does."""
    lines = text.splitlines()
    if any(line.startswith("trip strobe:") for line in lines):
        try:
            lines += trip_check.check(text)
        except trip_check.TripError:
            return None
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found if set(found) == set(FIGURES) else None


def run(root, folder, corner, bench, slice_netlist, seed=None):
    work = folder / (f"{bench}_{corner.name}" if seed is None else f"{bench}_{corner.name}_sample_{seed}")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ng_nomodcheck\nset num_threads=1\nset ngbehavior=hsa\nset norefvalue\n")
    (work / "run.sp").write_text(deck(root, corner, bench, slice_netlist, seed))
    with open(work / "run.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "run.log").read_text()
    if simulation.returncode != 0 or simulation_failed(text):
        return corner, bench, None
    return corner, bench, figures_of(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/strobe_path"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--slice", type=Path, required=True, help="netlist of the sense slice")
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples of the product's bench at tt, in place of the comparison")
    args = parser.parse_args(argv)
    root = Path.cwd().resolve()
    if not args.slice.is_file():
        parser.error(f"no slice netlist at {args.slice}")
    if args.samples:
        return mismatch(root, args)
    jobs = [(corner, bench) for corner in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(root, args.out.resolve(), *job, args.slice.resolve()), jobs))
    table = {(corner.name, bench): figures for corner, bench, figures in results}
    failures = 0
    for corner in CORNERS:
        stand_in, product = (table[corner.name, bench] for bench in BENCHES)
        for bench in BENCHES:
            if table[corner.name, bench] is None:
                failures += 1
                print(f"{corner.name} {bench}: FAILED, no figures; see {args.out / f'{bench}_{corner.name}'}")
        if stand_in is None or product is None:
            continue
        for figure in FIGURES:
            print(f"{corner.name} {figure} stand_in = {stand_in[figure]:g} product = {product[figure]:g} "
                  f"difference = {product[figure] - stand_in[figure]:g}")
    print(f"strobe path failures = {failures}")
    return 1 if failures else 0


def mismatch(root, args):
    """Trained and untrained offsets of mismatch samples on the product's strobe path, with signoff's seeds."""
    seeds = range(1, args.samples + 1)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda seed: run(root, args.out.resolve(), CORNERS[0], "product",
                                                 args.slice.resolve(), seed), seeds))
    failures = 0
    for seed, (_, _, figures) in zip(seeds, results):
        if figures is None:
            failures += 1
            print(f"tt sample {seed}: FAILED, no figures")
            continue
        print(f"tt sample {seed} " + " ".join(f"{name} = {figures[name]:g}" for name in FIGURES))
    print(f"strobe path failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
